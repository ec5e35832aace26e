// Start-up sequencer. After enable it waits for the bias, presets vctrl with hold and finds the band
// by a binary search on fb counts, then counts the chosen band and its neighbour towards the target
// and keeps the nearer. It releases hold and waits for the lock detector. A lock that does not come
// in time steps the band once towards the target, and a second miss reports search failed. The analog
// is powered down while the IP is disabled or has failed, and for PARK_CYCLES on every restart, so a
// ring that has fallen into a latched state starts again from its cleared nodes. hold is high only
// from the bias wait to the release.
module sequencer #(
    parameter int BIAS_CYCLES    = 32,
    parameter int SETTLE_CYCLES  = 4,
    parameter int SEARCH_WINDOW  = 32,
    parameter int REFINE_WINDOW  = 64,
    parameter int READ_CYCLES    = 8,
    parameter int PRESET_CYCLES  = 32,
    parameter int LOCK_TIMEOUT   = 500,
    parameter int PARK_CYCLES    = 64
) (
    input  logic       clk,
    input  logic       rst_n,

    // control
    input  logic       enable,
    input  logic       restart,
    input  logic       auto_relock,
    input  logic       band_override,
    input  logic [3:0] band_forced,

    // fb count
    output logic       window,
    input  logic [7:0] count,

    // loop
    input  logic       locked,
    input  logic       lost,
    output logic       detect_enable,
    output logic [3:0] band,
    output logic       hold,
    output logic       power_down,

    // calibration
    output logic       cal_start,
    output logic       cal_abort,

    // status
    output logic       lock,
    output logic       search_failed,
    output logic       lock_lost
);

    typedef enum logic [3:0] {
        IDLE,
        BIAS,
        SETTLE,
        COUNT,
        READ,
        PRESET,
        ACQUIRE,
        LOCKED,
        LOST,
        FAILED,
        PARK
    } state_t;

    typedef enum logic [1:0] {
        SEARCH,
        CHOSEN,
        NEIGHBOUR,
        RETRY
    } purpose_t;

    state_t     state;
    purpose_t   purpose;
    logic [1:0] bit_index;
    logic [9:0] timer;
    logic [7:0] chosen_count;
    logic [3:0] chosen_band;
    logic       retried;

    logic       search_fast;
    logic       refine_fast;
    logic [7:0] chosen_distance;
    logic [7:0] neighbour_distance;

    assign search_fast        = count > 8'(SEARCH_WINDOW);
    assign refine_fast        = count > 8'(REFINE_WINDOW);
    assign chosen_distance    = chosen_count > 8'(REFINE_WINDOW) ? chosen_count - 8'(REFINE_WINDOW)
                                                                 : 8'(REFINE_WINDOW) - chosen_count;
    assign neighbour_distance = refine_fast ? count - 8'(REFINE_WINDOW) : 8'(REFINE_WINDOW) - count;

    assign detect_enable = state == ACQUIRE || state == LOCKED;
    assign search_failed = state == FAILED;

    // window crosses into fb and hold, power_down and lock leave the logic, so each comes from its
    // own flop to keep a change of several state bits from glitching it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window     <= 1'b0;
            hold       <= 1'b0;
            power_down <= 1'b1;
            lock       <= 1'b0;
        end else begin
            window     <= state == COUNT;
            hold       <= state == BIAS || state == SETTLE || state == PRESET ||
                          ((state == COUNT || state == READ) && purpose != RETRY);
            power_down <= state == IDLE || state == FAILED || state == PARK;
            lock       <= state == LOCKED;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            purpose      <= SEARCH;
            bit_index    <= 2'd3;
            timer        <= '0;
            chosen_count <= '0;
            chosen_band  <= '0;
            retried      <= 1'b0;
            band         <= 4'b1000;
            cal_start    <= 1'b0;
            cal_abort    <= 1'b0;
            lock_lost    <= 1'b0;
        end else begin
            cal_start <= 1'b0;
            cal_abort <= 1'b0;
            lock_lost <= 1'b0;
            timer     <= timer + 1'b1;

            if (!enable || restart) begin
                state     <= state_t'(enable ? PARK : IDLE);
                timer     <= '0;
                retried   <= 1'b0;
                band      <= band_override ? band_forced : 4'b1000;
                cal_abort <= 1'b1;
            end else begin
                case (state)
                    IDLE: begin
                        state <= BIAS;
                        timer <= '0;
                    end

                    // bias start-up, then search or the forced band
                    BIAS: begin
                        if (timer == 10'(BIAS_CYCLES - 1)) begin
                            timer <= '0;
                            if (band_override) begin
                                band  <= band_forced;
                                state <= PRESET;
                            end else begin
                                band      <= 4'b1000;
                                bit_index <= 2'd3;
                                purpose   <= SEARCH;
                                state     <= SETTLE;
                            end
                        end
                    end

                    SETTLE: begin
                        if (timer == 10'(SETTLE_CYCLES - 1)) begin
                            timer <= '0;
                            state <= COUNT;
                        end
                    end

                    COUNT: begin
                        if (timer == 10'((purpose == CHOSEN || purpose == NEIGHBOUR ?
                                          REFINE_WINDOW : SEARCH_WINDOW) - 1)) begin
                            timer <= '0;
                            state <= READ;
                        end
                    end

                    // count stands still, so act on it
                    READ: begin
                        if (timer == 10'(READ_CYCLES - 1)) begin
                            timer <= '0;
                            case (purpose)
                                SEARCH: begin
                                    if (!search_fast)
                                        band[bit_index] <= 1'b0;
                                    if (bit_index == 2'd0) begin
                                        purpose <= CHOSEN;
                                    end else begin
                                        band[bit_index - 1'b1] <= 1'b1;
                                        bit_index <= bit_index - 1'b1;
                                    end
                                    state <= SETTLE;
                                end

                                CHOSEN: begin
                                    chosen_count <= count;
                                    chosen_band  <= band;
                                    if (refine_fast && band != 4'd15) begin
                                        band    <= band + 1'b1;
                                        purpose <= NEIGHBOUR;
                                        state   <= SETTLE;
                                    end else if (count < 8'(REFINE_WINDOW) && band != 4'd0) begin
                                        band    <= band - 1'b1;
                                        purpose <= NEIGHBOUR;
                                        state   <= SETTLE;
                                    end else begin
                                        state <= ACQUIRE;
                                    end
                                end

                                NEIGHBOUR: begin
                                    if (neighbour_distance >= chosen_distance)
                                        band <= chosen_band;
                                    state <= ACQUIRE;
                                end

                                RETRY: begin
                                    retried <= 1'b1;
                                    if (search_fast && band != 4'd15) begin
                                        band  <= band + 1'b1;
                                        state <= PRESET;
                                    end else if (!search_fast && band != 4'd0) begin
                                        band  <= band - 1'b1;
                                        state <= PRESET;
                                    end else begin
                                        state <= FAILED;
                                    end
                                end
                            endcase
                        end
                    end

                    // vctrl back to the middle of its window before a new release
                    PRESET: begin
                        if (timer == 10'(PRESET_CYCLES - 1)) begin
                            timer <= '0;
                            state <= ACQUIRE;
                        end
                    end

                    ACQUIRE: begin
                        if (locked) begin
                            state     <= LOCKED;
                            cal_start <= 1'b1;
                        end else if (timer == 10'(LOCK_TIMEOUT - 1)) begin
                            timer <= '0;
                            if (retried || band_override) begin
                                state <= FAILED;
                            end else begin
                                purpose <= RETRY;
                                state   <= COUNT;
                            end
                        end
                    end

                    LOCKED: begin
                        if (lost) begin
                            lock_lost <= 1'b1;
                            cal_abort <= 1'b1;
                            timer     <= '0;
                            retried   <= 1'b0;
                            state     <= state_t'(auto_relock ? PARK : LOST);
                        end
                    end

                    LOST: begin
                        if (auto_relock) begin
                            timer <= '0;
                            state <= PARK;
                        end
                    end

                    // The bias's decoupling takes about 250 ns to discharge at ff_cold, and the
                    // ring's clamps hold its nodes at vss meanwhile.
                    PARK: begin
                        if (timer == 10'(PARK_CYCLES - 1)) begin
                            timer <= '0;
                            state <= BIAS;
                        end
                    end

                    FAILED: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
