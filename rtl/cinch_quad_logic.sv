// Control logic of the clock generator on the reference clock. The sequencer brings the loop from
// enable to lock, the calibration then trims the quadrature, and the register block holds N, the
// overrides and the status. ready is lock and a finished calibration, and it falls on every restart.
module cinch_quad_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       en,

    // register port
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    output logic       lock,
    output logic       ready,

    // to the analog
    output logic [3:0] band,
    output logic [2:0] ndiv,
    output logic       hold,
    output logic       power_down,
    output logic [7:0] trim_90,
    output logic [7:0] trim_180,
    output logic [7:0] trim_270,
    output logic [2:0] duty_0,
    output logic [2:0] duty_90,
    output logic [2:0] duty_180,
    output logic [2:0] duty_270,
    output logic [1:0] det_sel,
    output logic [1:0] duty_sel,
    output logic       det_short,
    output logic       det_swap,
    output logic [4:0] det_offset,
    output logic       det_clk,
    output logic       det_en,

    // from the analog
    input  logic       fb,
    input  logic       phase_ok,
    input  logic       det_out
);

    logic       rst_sync_n;
    logic       enable;
    logic       phase_ok_sync;
    logic       restart;
    logic       auto_relock;
    logic       band_override;
    logic       trim_override;
    logic [3:0] band_forced;
    logic [7:0] trim_90_forced;
    logic [7:0] trim_180_forced;
    logic [7:0] trim_270_forced;
    logic       window;
    logic [7:0] count;
    logic       locked;
    logic       lost;
    logic       detect_enable;
    logic       cal_start;
    logic       cal_abort;
    logic       search_failed;
    logic       lock_lost;
    logic       cal_done;
    logic       cal_failed;
    logic [7:0] cal_trim_90;
    logic [7:0] cal_trim_180;
    logic [7:0] cal_trim_270;
    logic       calibrated;

    // reset and inputs
    reset_sync reset_crossing (
        .clk       (ref_clk),
        .rst_n     (rst_n),
        .rst_sync_n(rst_sync_n)
    );

    bit_sync enable_crossing (
        .clk  (ref_clk),
        .rst_n(rst_sync_n),
        .in   (en),
        .out  (enable)
    );

    // phase_ok settles within the cycle, but a slipping loop can move it near the reference edge
    bit_sync phase_crossing (
        .clk  (ref_clk),
        .rst_n(rst_sync_n),
        .in   (phase_ok),
        .out  (phase_ok_sync)
    );

    registers register_block (
        .clk            (ref_clk),
        .rst_n          (rst_sync_n),
        .address        (reg_addr),
        .write_data     (reg_wdata),
        .write_enable   (reg_we),
        .read_data      (reg_rdata),
        .ndiv           (ndiv),
        .restart        (restart),
        .auto_relock    (auto_relock),
        .band_override  (band_override),
        .trim_override  (trim_override),
        .band_forced    (band_forced),
        .trim_90_forced (trim_90_forced),
        .trim_180_forced(trim_180_forced),
        .trim_270_forced(trim_270_forced),
        .lock           (lock),
        .lock_lost      (lock_lost),
        .search_failed  (search_failed),
        .cal_done       (cal_done),
        .cal_failed     (cal_failed),
        .ready          (ready),
        .band           (band),
        .trim_90        (trim_90),
        .trim_180       (trim_180),
        .trim_270       (trim_270),
        .det_offset     (det_offset)
    );

    // band search and lock
    fb_counter #(.WIDTH(8)) counter (
        .fb   (fb),
        .rst_n(rst_sync_n),
        .gate (window),
        .count(count)
    );

    lock_detect detector (
        .clk     (ref_clk),
        .rst_n   (rst_sync_n),
        .enable  (detect_enable),
        .phase_ok(phase_ok_sync),
        .locked  (locked),
        .lost    (lost)
    );

    sequencer control (
        .clk          (ref_clk),
        .rst_n        (rst_sync_n),
        .enable       (enable),
        .restart      (restart),
        .auto_relock  (auto_relock),
        .band_override(band_override),
        .band_forced  (band_forced),
        .window       (window),
        .count        (count),
        .locked       (locked),
        .lost         (lost),
        .detect_enable(detect_enable),
        .band         (band),
        .hold         (hold),
        .power_down   (power_down),
        .cal_start    (cal_start),
        .cal_abort    (cal_abort),
        .lock         (lock),
        .search_failed(search_failed),
        .lock_lost    (lock_lost)
    );

    // quadrature
    quad_cal calibration (
        .clk       (ref_clk),
        .rst_n     (rst_sync_n),
        .start     (cal_start && !trim_override),
        .abort     (cal_abort),
        .det_out   (det_out),
        .det_sel   (det_sel),
        .duty_sel  (duty_sel),
        .det_short (det_short),
        .det_swap  (det_swap),
        .det_offset(det_offset),
        .det_clk   (det_clk),
        .det_en    (det_en),
        .trim_90   (cal_trim_90),
        .trim_180  (cal_trim_180),
        .trim_270  (cal_trim_270),
        .duty_0    (duty_0),
        .duty_90   (duty_90),
        .duty_180  (duty_180),
        .duty_270  (duty_270),
        .done      (cal_done),
        .failed    (cal_failed)
    );

    assign trim_90  = trim_override ? trim_90_forced  : cal_trim_90;
    assign trim_180 = trim_override ? trim_180_forced : cal_trim_180;
    assign trim_270 = trim_override ? trim_270_forced : cal_trim_270;

    // ready rises a cycle after lock and calibration but falls with lock, and the gate cannot glitch
    // because both inputs are flops and lock never rises while calibrated is high
    always_ff @(posedge ref_clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            calibrated <= 1'b0;
        else
            calibrated <= lock && (cal_done || trim_override);
    end

    assign ready = lock && calibrated;

endmodule
