// Counts fb edges in fb's own domain while the reference-domain gate is open.
// The gate crosses by one two-flop synchroniser, so its opening and closing see the same latency
// and the window in fb is exactly as long as in ref. The count is read in the reference domain
// only after the gate has been closed long enough for the count to stand still.
module fb_counter #(
    parameter int WIDTH = 8
) (
    input  logic             fb,
    input  logic             rst_n,
    input  logic             gate,
    output logic [WIDTH-1:0] count
);

    logic gate_sync;
    logic gate_last;

    // rst_n is released without regard to fb, which is safe because the gate is low then
    bit_sync gate_crossing (
        .clk  (fb),
        .rst_n(rst_n),
        .in   (gate),
        .out  (gate_sync)
    );

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            gate_last <= 1'b0;
            count     <= '0;
        end else begin
            gate_last <= gate_sync;
            if (gate_sync && !gate_last)
                count <= WIDTH'(1);
            else if (gate_sync && count != '1)
                count <= count + 1'b1;
        end
    end

endmodule
