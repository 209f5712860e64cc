// Bunvic calibration logic

`timescale 1ns / 1ps

module vfc_cal #(
    parameter int START_CODE = 16,
    parameter int START_BIT  = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fout,
    input  logic        range_pin,
    output logic        range_tap,
    output logic        sel_in,
    output logic        sel_12,
    output logic        sel_03,
    output logic [4:0]  trim,
    output logic        done,
    output logic        error,
    output logic [11:0] offset
);

    // Last cycle of each timer
    localparam logic [7:0]  SETTLE_LAST   = 8'd199;
    localparam logic [9:0]  EDGE_LAST     = 10'd1023;
    localparam logic [12:0] WATCHDOG_LAST = 13'd7599;

    // Target and error window as nine times the count of eight periods
    localparam logic [15:0] TARGET_NINE   = 16'd4000;
    localparam logic [15:0] DISTANCE_MAX  = 16'd59;
    localparam logic [11:0] COUNT_FULL    = 12'd4095;

    typedef enum logic [3:0] {
        START,
        SETTLE_12,
        ARM,
        COUNT,
        GAP_03,
        SETTLE_03,
        GAP_IN,
        SETTLE_IN,
        STOPPED
    } state_t;

    typedef enum logic [1:0] {
        SEARCH,
        NEIGHBOUR,
        OFFSET
    } phase_t;

    logic        gated_clk;
    state_t      state;
    phase_t      phase;

    logic        fout_meta;
    logic        fout_sync;
    logic        fout_last;
    logic        fout_rise;

    logic [7:0]  settle_count;
    logic [9:0]  edge_timer;
    logic [12:0] watchdog;
    logic [2:0]  periods;
    logic [11:0] count;
    logic [2:0]  bit_index;
    logic        first_step;

    logic [4:0]  best_code;
    logic [11:0] best_count;
    logic        range_sampled;

    // Keep the count at the start code and the kept count for the benches.
    // No port reads them, so synthesis removes them.
    logic [11:0] kept_count;
    logic [11:0] untrimmed_count;

    logic        measured;
    logic        above_target;
    logic [4:0]  decided_code;
    logic [4:0]  trial_code;
    logic [4:0]  neighbour_code;
    logic [15:0] count_distance;
    logic [15:0] best_distance;
    logic        neighbour_nearer;
    logic [11:0] chosen_count;
    logic        chosen_in_range;
    logic        edge_lost;
    logic        count_full;
    logic        watchdog_expired;

    // Stop the clock once done, until reset
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GCLK (gated_clk),
        .GATE (!done),
        .CLK  (clk)
    );

    // Synchronize the converter output
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            fout_meta <= 1'b0;
            fout_sync <= 1'b0;
            fout_last <= 1'b0;
        end else begin
            fout_meta <= fout;
            fout_sync <= fout_meta;
            fout_last <= fout_sync;
        end
    end

    assign fout_rise = fout_sync && !fout_last;

    // Judge the finished count
    assign measured     = (state == COUNT) && fout_rise && (periods == 3'd7);
    assign above_target = (16'd9 * {4'd0, count}) > TARGET_NINE;

    always_comb begin
        decided_code = trim;
        if (!above_target)
            decided_code[bit_index] = 1'b0;
    end

    // Set the next lower bit for trial
    assign trial_code = decided_code | (5'd1 << (bit_index - 3'd1));

    // Pick the other code of the bracket
    // Step five measured r when it kept bit 0 and r + 1 when it cleared it.
    always_comb begin
        if (!above_target)
            neighbour_code = decided_code;
        else if (decided_code == 5'd31)
            neighbour_code = decided_code;
        else
            neighbour_code = decided_code + 5'd1;
    end

    function automatic logic [15:0] distance(input logic [11:0] value);
        logic [15:0] nine;
        nine = 16'd9 * {4'd0, value};
        if (nine > TARGET_NINE)
            distance = nine - TARGET_NINE;
        else
            distance = TARGET_NINE - nine;
    endfunction

    // Compare the two codes of the bracket
    // Replace the step-five code only with a strictly nearer one, so a tie keeps it.
    assign count_distance   = distance(count);
    assign best_distance    = distance(best_count);
    assign neighbour_nearer = count_distance < best_distance;
    assign chosen_count     = neighbour_nearer ? count : best_count;
    assign chosen_in_range  = (neighbour_nearer ? count_distance : best_distance) <= DISTANCE_MAX;

    // Detect faults
    assign edge_lost        = ((state == ARM) || (state == COUNT)) && !fout_rise
                              && (edge_timer == EDGE_LAST);
    assign count_full       = (state == COUNT) && (count == COUNT_FULL);
    assign watchdog_expired = (watchdog == WATCHDOG_LAST);

    // Run the sequence
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= START;
            phase           <= SEARCH;
            sel_in          <= 1'b0;
            sel_12          <= 1'b0;
            sel_03          <= 1'b0;
            range_tap       <= 1'b0;
            range_sampled   <= 1'b0;
            trim            <= 5'(START_CODE);
            bit_index       <= 3'(START_BIT);
            first_step      <= 1'b1;
            done            <= 1'b0;
            error           <= 1'b0;
            offset          <= 12'd0;
            settle_count    <= 8'd0;
            edge_timer      <= 10'd0;
            watchdog        <= 13'd0;
            periods         <= 3'd0;
            count           <= 12'd0;
            best_code       <= 5'd0;
            best_count      <= 12'd0;
            kept_count      <= 12'd0;
            untrimmed_count <= 12'd0;
        end else begin
            if (watchdog != 13'h1fff)
                watchdog <= watchdog + 13'd1;

            if (fout_rise || !((state == ARM) || (state == COUNT)))
                edge_timer <= 10'd0;
            else if (edge_timer != 10'h3ff)
                edge_timer <= edge_timer + 10'd1;

            if (edge_lost || count_full || watchdog_expired) begin
                sel_in    <= 1'b0;
                sel_12    <= 1'b0;
                sel_03    <= 1'b0;
                range_tap <= 1'b0;
                done      <= 1'b1;
                error     <= 1'b1;
                state     <= STOPPED;
            end else begin
                case (state)
                    // Sample RANGE on the first clock after release
                    START: begin
                        range_sampled <= range_pin;
                        sel_12        <= 1'b1;
                        settle_count  <= 8'd0;
                        state         <= SETTLE_12;
                    end

                    SETTLE_12, SETTLE_03: begin
                        if (settle_count == SETTLE_LAST)
                            state <= ARM;
                        else
                            settle_count <= settle_count + 8'd1;
                    end

                    // Start counting on the first edge
                    ARM: begin
                        if (fout_rise) begin
                            count   <= 12'd1;
                            periods <= 3'd0;
                            state   <= COUNT;
                        end
                    end

                    COUNT: begin
                        if (count != COUNT_FULL)
                            count <= count + 12'd1;

                        if (fout_rise && !measured)
                            periods <= periods + 3'd1;

                        if (measured) begin
                            case (phase)
                                // Apply the next code on this edge and count from the next one
                                // The code reaches the mirror 50 to 75 ns after this edge, so a count
                                // that began here would carry part of a period at the old code.
                                SEARCH: begin
                                    state <= ARM;
                                    if (first_step)
                                        untrimmed_count <= count;
                                    first_step <= 1'b0;

                                    if (bit_index != 3'd0) begin
                                        trim      <= trial_code;
                                        bit_index <= bit_index - 3'd1;
                                    end else begin
                                        best_code  <= trim;
                                        best_count <= count;
                                        trim       <= neighbour_code;
                                        phase      <= NEIGHBOUR;
                                    end
                                end

                                NEIGHBOUR: begin
                                    if (!neighbour_nearer)
                                        trim <= best_code;
                                    kept_count <= chosen_count;
                                    sel_12     <= 1'b0;

                                    if (chosen_in_range) begin
                                        phase <= OFFSET;
                                        state <= GAP_03;
                                    end else begin
                                        done  <= 1'b1;
                                        error <= 1'b1;
                                        state <= STOPPED;
                                    end
                                end

                                default: begin
                                    offset <= count;
                                    sel_03 <= 1'b0;
                                    state  <= GAP_IN;
                                end
                            endcase
                        end
                    end

                    // Keep every select low for one cycle
                    GAP_03: begin
                        sel_03       <= 1'b1;

                        // Switch the divider's tap only here, because 1.2 V at a = 0.5
                        // would exceed the amplifier's 400 mV input range.
                        range_tap    <= range_sampled;
                        settle_count <= 8'd0;
                        state        <= SETTLE_03;
                    end

                    GAP_IN: begin
                        sel_in       <= 1'b1;
                        settle_count <= 8'd0;
                        state        <= SETTLE_IN;
                    end

                    SETTLE_IN: begin
                        if (settle_count == SETTLE_LAST) begin
                            done  <= 1'b1;
                            state <= STOPPED;
                        end else begin
                            settle_count <= settle_count + 8'd1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
