// Two-flop synchroniser
module bit_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage <= 1'b0;
            out   <= 1'b0;
        end else begin
            stage <= in;
            out   <= stage;
        end
    end

endmodule
