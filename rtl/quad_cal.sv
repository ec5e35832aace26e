// Quadrature calibration: the comparator offset with the detector inputs shorted, the duty of each
// buffer, clk180 half a period from clk0, then clk90 and clk270 each midway between their neighbours.
// Each is a successive approximation with one comparator decision per bit, and all but the offset run
// once direct and once chopped and keep the rounded mean. A search that ends at a range end with the
// comparator still one-sided stops the calibration with that end code kept and reports failed.
// det_en enables the detector's splitters from the start of a calibration to its end, and is a flop
// of its own that is high exactly while the searches run (SETTLE and DECIDE).
module quad_cal #(
    parameter int SETTLE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,

    // detector
    input  logic       det_out,
    output logic [1:0] det_sel,
    output logic [1:0] duty_sel,
    output logic       det_short,
    output logic       det_swap,
    output logic [4:0] det_offset,
    output logic       det_clk,
    output logic       det_en,

    // trims
    output logic [7:0] trim_90,
    output logic [7:0] trim_180,
    output logic [7:0] trim_270,
    output logic [2:0] duty_0,
    output logic [2:0] duty_90,
    output logic [2:0] duty_180,
    output logic [2:0] duty_270,

    output logic       done,
    output logic       failed
);

    // search order
    localparam logic [2:0] OFFSET    = 3'd0;
    localparam logic [2:0] DUTY_0    = 3'd1;
    localparam logic [2:0] DUTY_90   = 3'd2;
    localparam logic [2:0] DUTY_180  = 3'd3;
    localparam logic [2:0] DUTY_270  = 3'd4;
    localparam logic [2:0] PHASE_180 = 3'd5;
    localparam logic [2:0] PHASE_90  = 3'd6;
    localparam logic [2:0] PHASE_270 = 3'd7;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        DECIDE,
        FINISHED,
        STOPPED
    } state_t;

    state_t     state;
    logic [2:0] step;
    logic       pass;
    logic [2:0] bit_index;
    logic [7:0] code;
    logic [7:0] first_code;
    logic       end_check;
    logic [3:0] timer;

    // per-search settings
    logic [3:0] width;
    logic       invert;
    logic       two_passes;
    logic [7:0] top_code;
    logic       go_up;

    // outcome of the decision in hand
    logic [7:0] kept;
    logic       search_over;
    logic [7:0] result;
    logic [8:0] code_sum;
    logic [7:0] mean;
    logic [2:0] next_step;
    logic       busy;

    function automatic logic [3:0] width_of(input logic [2:0] search);
        case (search)
            OFFSET:                              width_of = 4'd5;
            DUTY_0, DUTY_90, DUTY_180, DUTY_270: width_of = 4'd3;
            default:                             width_of = 4'd8;
        endcase
    endfunction

    function automatic logic [7:0] mid_of(input logic [2:0] search);
        mid_of = 8'(9'd1 << (width_of(search) - 4'd1));
    endfunction

    assign width      = width_of(step);
    assign two_passes = step != OFFSET;
    assign top_code   = 8'((9'd1 << width) - 9'd1);
    assign next_step  = step + 3'd1;

    // det_out high asks for a higher code only for the offset trim
    assign invert = step != OFFSET;
    assign go_up  = det_out ^ det_swap ^ invert;

    always_comb begin
        kept = code;
        if (!end_check && !go_up)
            kept[bit_index] = 1'b0;
    end

    // a search ends on its last bit, or on the extra check made at code 0
    assign search_over = end_check ? go_up : bit_index == 3'd0 && kept != 8'd0 && kept != top_code;
    assign code_sum    = {1'b0, first_code} + {1'b0, kept} + 9'd1;
    assign mean        = 8'(code_sum >> 1);
    assign result      = (two_passes && pass) ? mean : kept;

    // detector settings
    always_comb begin
        det_short = 1'b0;
        det_sel   = 2'b00;
        duty_sel  = 2'b00;
        case (step)
            OFFSET:    det_short = busy;
            DUTY_0:    begin det_sel = 2'b11; duty_sel = 2'd0; end
            DUTY_90:   begin det_sel = 2'b11; duty_sel = 2'd1; end
            DUTY_180:  begin det_sel = 2'b11; duty_sel = 2'd2; end
            DUTY_270:  begin det_sel = 2'b11; duty_sel = 2'd3; end
            PHASE_180: det_sel = 2'b10;
            PHASE_90:  det_sel = 2'b00;
            PHASE_270: det_sel = 2'b01;
        endcase
    end

    assign det_swap = busy && pass;
    assign busy     = state == SETTLE || state == DECIDE;
    assign done     = state == FINISHED;
    assign failed   = state == STOPPED;

    task automatic apply(input logic [2:0] target, input logic [7:0] value);
        case (target)
            OFFSET:    det_offset <= value[4:0];
            DUTY_0:    duty_0     <= value[2:0];
            DUTY_90:   duty_90    <= value[2:0];
            DUTY_180:  duty_180   <= value[2:0];
            DUTY_270:  duty_270   <= value[2:0];
            PHASE_180: trim_180   <= value;
            PHASE_90:  trim_90    <= value;
            PHASE_270: trim_270   <= value;
        endcase
    endtask

    // det_clk clocks the comparator, so it comes from a flop that is high exactly in DECIDE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            det_clk <= 1'b0;
        else
            det_clk <= !abort && state == SETTLE && timer == 4'(SETTLE_CYCLES - 1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            step       <= OFFSET;
            pass       <= 1'b0;
            bit_index  <= '0;
            code       <= '0;
            first_code <= '0;
            end_check  <= 1'b0;
            timer      <= '0;
            det_en     <= 1'b0;
            det_offset <= 5'd16;
            duty_0     <= 3'd4;
            duty_90    <= 3'd4;
            duty_180   <= 3'd4;
            duty_270   <= 3'd4;
            trim_90    <= 8'd128;
            trim_180   <= 8'd128;
            trim_270   <= 8'd128;
        end else if (abort) begin
            state      <= IDLE;
            step       <= OFFSET;
            pass       <= 1'b0;
            det_en     <= 1'b0;
            det_offset <= 5'd16;
            duty_0     <= 3'd4;
            duty_90    <= 3'd4;
            duty_180   <= 3'd4;
            duty_270   <= 3'd4;
            trim_90    <= 8'd128;
            trim_180   <= 8'd128;
            trim_270   <= 8'd128;
        end else begin
            case (state)
                IDLE, FINISHED, STOPPED: begin
                    if (start) begin
                        step      <= OFFSET;
                        pass      <= 1'b0;
                        bit_index <= 3'd4;
                        code      <= 8'd16;
                        end_check <= 1'b0;
                        timer     <= '0;
                        apply(OFFSET, 8'd16);
                        state     <= SETTLE;
                        det_en    <= 1'b1;
                    end
                end

                // averager settling after a code change
                SETTLE: begin
                    timer <= timer + 1'b1;
                    if (timer == 4'(SETTLE_CYCLES - 1)) begin
                        timer <= '0;
                        state <= DECIDE;
                    end
                end

                // det_out now holds the decision made on det_clk's rising edge
                DECIDE: begin
                    state <= SETTLE;
                    if (end_check && !go_up) begin
                        state  <= STOPPED;
                        det_en <= 1'b0;
                    end else if (!end_check && bit_index == 3'd0 && go_up && kept == top_code) begin
                        state  <= STOPPED;
                        det_en <= 1'b0;
                    end else if (!end_check && bit_index == 3'd0 && kept == 8'd0) begin
                        end_check <= 1'b1;
                        code      <= kept;
                        apply(step, kept);
                    end else if (!search_over) begin
                        bit_index <= bit_index - 3'd1;
                        code      <= kept | (8'd1 << (bit_index - 3'd1));
                        apply(step, kept | (8'd1 << (bit_index - 3'd1)));
                    end else if (two_passes && !pass) begin
                        first_code <= kept;
                        pass       <= 1'b1;
                        end_check  <= 1'b0;
                        bit_index  <= 3'(width - 4'd1);
                        code       <= mid_of(step);
                        apply(step, mid_of(step));
                    end else begin
                        apply(step, result);
                        end_check <= 1'b0;
                        if (step == PHASE_270) begin
                            state  <= FINISHED;
                            det_en <= 1'b0;
                        end else begin
                            step      <= next_step;
                            pass      <= 1'b0;
                            bit_index <= 3'(width_of(next_step) - 4'd1);
                            code      <= mid_of(next_step);
                            apply(next_step, mid_of(next_step));
                        end
                    end
                end

                default: begin
                    state  <= IDLE;
                    det_en <= 1'b0;
                end
            endcase
        end
    end

endmodule
