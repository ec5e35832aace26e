"""cinch-quad benches, measurements and loop model."""
