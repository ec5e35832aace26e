// Register block on the reference clock
module registers (
    input  logic       clk,
    input  logic       rst_n,

    // port
    input  logic [2:0] address,
    input  logic [7:0] write_data,
    input  logic       write_enable,
    output logic [7:0] read_data,

    // settings
    output logic [2:0] ndiv,
    output logic       restart,
    output logic       auto_relock,
    output logic       band_override,
    output logic       trim_override,
    output logic [3:0] band_forced,
    output logic [7:0] trim_90_forced,
    output logic [7:0] trim_180_forced,
    output logic [7:0] trim_270_forced,

    // status and readback
    input  logic       lock,
    input  logic       lock_lost,
    input  logic       search_failed,
    input  logic       cal_done,
    input  logic       cal_failed,
    input  logic       ready,
    input  logic [3:0] band,
    input  logic [7:0] trim_90,
    input  logic [7:0] trim_180,
    input  logic [7:0] trim_270,
    input  logic [4:0] det_offset
);

    localparam logic [2:0] CONTROL  = 3'd0;
    localparam logic [2:0] DIVIDER  = 3'd1;
    localparam logic [2:0] STATUS   = 3'd2;
    localparam logic [2:0] BAND     = 3'd3;
    localparam logic [2:0] TRIM_90  = 3'd4;
    localparam logic [2:0] TRIM_180 = 3'd5;
    localparam logic [2:0] TRIM_270 = 3'd6;
    localparam logic [2:0] OFFSET   = 3'd7;

    logic lost_sticky;
    logic bad_write;
    logic n_in_range;

    assign n_in_range = write_data >= 8'd12 && write_data <= 8'd16;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ndiv            <= 3'd4;
            restart         <= 1'b0;
            auto_relock     <= 1'b1;
            band_override   <= 1'b0;
            trim_override   <= 1'b0;
            band_forced     <= 4'd8;
            trim_90_forced  <= 8'd128;
            trim_180_forced <= 8'd128;
            trim_270_forced <= 8'd128;
            lost_sticky     <= 1'b0;
            bad_write       <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (lock_lost)
                lost_sticky <= 1'b1;

            if (write_enable) begin
                case (address)
                    CONTROL: begin
                        auto_relock   <= write_data[0];
                        band_override <= write_data[1];
                        trim_override <= write_data[2];
                    end

                    // an N outside 12 to 16 is refused and the old N stays
                    DIVIDER: begin
                        if (n_in_range) begin
                            ndiv    <= 3'(write_data - 8'd12);
                            restart <= 1'b1;
                        end else begin
                            bad_write <= 1'b1;
                        end
                    end

                    // write one to clear the sticky bits
                    STATUS: begin
                        if (write_data[1] && !lock_lost)
                            lost_sticky <= 1'b0;
                        if (write_data[5])
                            bad_write <= 1'b0;
                    end

                    BAND:     band_forced     <= write_data[3:0];
                    TRIM_90:  trim_90_forced  <= write_data;
                    TRIM_180: trim_180_forced <= write_data;
                    TRIM_270: trim_270_forced <= write_data;
                    OFFSET: ;
                endcase
            end
        end
    end

    always_comb begin
        case (address)
            CONTROL:  read_data = {5'd0, trim_override, band_override, auto_relock};
            DIVIDER:  read_data = {5'd0, ndiv} + 8'd12;
            STATUS:   read_data = {1'b0, ready, bad_write, cal_failed, cal_done, search_failed,
                                   lost_sticky, lock};
            BAND:     read_data = {4'd0, band};
            TRIM_90:  read_data = trim_90;
            TRIM_180: read_data = trim_180;
            TRIM_270: read_data = trim_270;
            OFFSET:   read_data = {3'd0, det_offset};
        endcase
    end

endmodule
