// Lock and loss of lock from the lock sampler's phase_ok
module lock_detect #(
    parameter int LOCK_CYCLES = 64,
    parameter int LOSS_CYCLES = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic phase_ok,
    output logic locked,
    output logic lost
);

    localparam int WIDTH = $clog2(LOCK_CYCLES + 1);

    logic [WIDTH-1:0] good_run;
    logic [WIDTH-1:0] bad_run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_run <= '0;
            bad_run  <= '0;
            locked   <= 1'b0;
            lost     <= 1'b0;
        end else if (!enable) begin
            good_run <= '0;
            bad_run  <= '0;
            locked   <= 1'b0;
            lost     <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (phase_ok) begin
                bad_run <= '0;
                if (good_run != WIDTH'(LOCK_CYCLES))
                    good_run <= good_run + 1'b1;
                if (good_run == WIDTH'(LOCK_CYCLES - 1))
                    locked <= 1'b1;
            end else begin
                good_run <= '0;
                if (bad_run != WIDTH'(LOSS_CYCLES))
                    bad_run <= bad_run + 1'b1;
                if (locked && bad_run == WIDTH'(LOSS_CYCLES - 1)) begin
                    locked <= 1'b0;
                    lost   <= 1'b1;
                end
            end
        end
    end

endmodule
