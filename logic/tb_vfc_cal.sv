// Calibration logic bench

`timescale 1ns / 1ps

module tb_vfc_cal;

    localparam real CLK_PERIOD  = 25.0;
    localparam real CLK_HZ      = 40.0e6;
    localparam real LIMIT_NS    = 200000.0;
    localparam real SETTLE_NS   = 5000.0;
    localparam real WATCHDOG_NS = 190000.0;
    localparam real TARGET_HZ   = 720.0e3;

    // Converter model modes
    localparam int TRIMMED = 0;
    localparam int FIXED   = 1;
    localparam int STUCK   = 2;
    localparam int TABLE   = 3;

    // Points where the converter output stops
    localparam int RUNNING        = 0;
    localparam int STOP_SETTLE    = 1;
    localparam int STOP_SEARCH    = 2;
    localparam int STOP_NEIGHBOUR = 3;
    localparam int STOP_OFFSET    = 4;

    // Logic states and phases in their order of declaration
    localparam int STATE_START     = 0;
    localparam int STATE_SETTLE_12 = 1;
    localparam int STATE_ARM       = 2;
    localparam int STATE_COUNT     = 3;
    localparam int STATE_GAP_03    = 4;
    localparam int STATE_SETTLE_03 = 5;
    localparam int STATE_GAP_IN    = 6;
    localparam int STATE_SETTLE_IN = 7;
    localparam int STATE_STOPPED   = 8;
    localparam int PHASE_SEARCH    = 0;
    localparam int PHASE_NEIGHBOUR = 1;
    localparam int PHASE_OFFSET    = 2;

    // Converter table
    localparam int SELECT_12   = 0;
    localparam int SELECT_03   = 1;
    localparam int SELECT_IN   = 2;
    localparam int CORNERS_MAX = 8;
    localparam int OUTCOMES    = 729;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;

    int checks = 0;
    int errors = 0;

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    // Check one condition
    task automatic check(input string name, input bit ok);
        checks++;
        if (ok) begin
            $display("  ok   %s", name);
        end else begin
            errors++;
            $display("  FAIL %s", name);
        end
    endtask

    // Model the converter
    function automatic real model_hz(input int mode, input real f12_hz, input real fixed_hz,
                                     input logic [4:0] code, input real volts);
        if (mode == FIXED)
            return fixed_hz;
        return f12_hz * (0.75 + code / 64.0) * volts / 1.2;
    endfunction

    function automatic real eight_periods(input real hz);
        return 8.0 * CLK_HZ / hz;
    endfunction

    // Read the converter table
    string corner_names [0:CORNERS_MAX - 1];
    int    corner_count = 0;
    real   table_hz [0:CORNERS_MAX * 3 * 2 * 32 - 1];

    function automatic int table_index(input int corner, input int select, input int range_value,
                                       input int code);
        return ((corner * 3 + select) * 2 + range_value) * 32 + code;
    endfunction

    function automatic int corner_index(input string name);
        for (int i = 0; i < corner_count; i++)
            if (corner_names[i] == name)
                return i;
        if (corner_count == CORNERS_MAX)
            return -1;
        corner_names[corner_count] = name;
        corner_count++;
        return corner_count - 1;
    endfunction

    task automatic read_table(input string path);
        int    file;
        int    fields;
        int    line_number;
        int    garbled;
        int    select;
        int    range_value;
        int    code;
        int    corner;
        int    missing;
        real   hz;
        string line;
        string corner_name;
        string select_name;

        file = $fopen(path, "r");
        check({"converter table ", path, " opens"}, file != 0);
        if (file == 0)
            return;

        line_number = 0;
        garbled = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            corner_name = "";
            fields = $sscanf(line, "%s %s %d %d %f", corner_name, select_name, range_value, code, hz);

            // Skip blank lines and comments
            if (fields <= 0 || corner_name.len() == 0 || corner_name.substr(0, 0) == "#")
                continue;

            // Compare with == because Icarus matches a string case item wrongly
            if (select_name == "12")
                select = SELECT_12;
            else if (select_name == "03")
                select = SELECT_03;
            else if (select_name == "in")
                select = SELECT_IN;
            else
                select = -1;
            corner = (fields == 5) ? corner_index(corner_name) : -1;
            if (fields != 5 || select < 0 || range_value < 0 || range_value > 1 || code < 0 || code > 31
                || hz <= 0.0 || corner < 0) begin
                garbled++;
                $display("  table line %0d is garbled: %s", line_number, line.substr(0, line.len() - 2));
                continue;
            end
            table_hz[table_index(corner, select, range_value, code)] = hz;
        end
        $fclose(file);

        check("converter table has no garbled line", garbled == 0);
        check("converter table has a corner", corner_count > 0);

        // Require every entry that a calibration can reach
        for (int corner_number = 0; corner_number < corner_count; corner_number++) begin
            missing = 0;
            for (int i = 0; i < 32; i++) begin
                missing += table_hz[table_index(corner_number, SELECT_12, 0, i)] <= 0.0;
                missing += table_hz[table_index(corner_number, SELECT_03, 0, i)] <= 0.0;
                missing += table_hz[table_index(corner_number, SELECT_03, 1, i)] <= 0.0;
                missing += table_hz[table_index(corner_number, SELECT_IN, 0, i)] <= 0.0;
                missing += table_hz[table_index(corner_number, SELECT_IN, 1, i)] <= 0.0;
            end
            check($sformatf("%s table complete, %0d entries missing", corner_names[corner_number], missing),
                  missing == 0);
        end
    endtask

    // Product instance
    logic        fout      = 1'b0;
    logic        range_pin = 1'b0;
    logic        range_tap, sel_in, sel_12, sel_03, done, error;
    logic [4:0]  trim;
    logic [11:0] offset;

    int  mode       = TRIMMED;
    real f12_hz     = 720.0e3;
    real fixed_hz   = 720.0e3;
    real vin_volts  = 0.9;
    real volts      = 1.2;
    int  select_now = SELECT_12;

    int  table_corner = 0;
    real table_scale  = 1.0;
    int  stop_point   = RUNNING;
    bit  fout_stopped = 1'b0;

    vfc_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .fout      (fout),
        .range_pin (range_pin),
        .range_tap (range_tap),
        .sel_in    (sel_in),
        .sel_12    (sel_12),
        .sel_03    (sel_03),
        .trim      (trim),
        .done      (done),
        .error     (error),
        .offset    (offset)
    );

    always @(sel_in or sel_12 or sel_03) begin
        if (sel_12) begin
            volts = 1.2;
            select_now = SELECT_12;
        end else if (sel_03) begin
            volts = 0.3;
            select_now = SELECT_03;
        end else if (sel_in) begin
            volts = vin_volts;
            select_now = SELECT_IN;
        end
    end

    // Give no edges for a stopped output, an unknown input or an entry missing from the table
    function automatic real converter_hz();
        real hz;
        if (mode == STUCK || fout_stopped || $isunknown(trim) || $isunknown(range_tap))
            hz = 0.0;
        else if (mode == TABLE)
            hz = table_scale * table_hz[table_index(table_corner, select_now, range_tap, trim)];
        else
            hz = model_hz(mode, f12_hz, fixed_hz, trim, volts);
        return hz;
    endfunction

    // Run the converter, starting afresh with each case
    event converter_restart;
    bit   half_period_ended;

    always begin
        real hz;
        hz = converter_hz();
        half_period_ended = 1'b0;
        fork
            begin
                #((hz > 0.0) ? 0.5e9 / hz : CLK_PERIOD);
                half_period_ended = 1'b1;
            end
            @(converter_restart);
        join_any
        disable fork;
        if (mode == STUCK)
            fout = 1'b0;
        else if (half_period_ended && hz > 0.0 && !fout_stopped)
            fout = ~fout;
    end

    // Preset instance for one search step
    logic        preset_fout = 1'b0;
    logic        preset_range_tap, preset_sel_in, preset_sel_12, preset_sel_03, preset_done, preset_error;
    logic [4:0]  preset_trim;
    logic [11:0] preset_offset;
    real         preset_f12_hz = 720.0e3;

    vfc_cal #(
        .START_CODE (12),
        .START_BIT  (2)
    ) preset (
        .clk       (clk),
        .rst_n     (rst_n),
        .fout      (preset_fout),
        .range_pin (1'b0),
        .range_tap (preset_range_tap),
        .sel_in    (preset_sel_in),
        .sel_12    (preset_sel_12),
        .sel_03    (preset_sel_03),
        .trim      (preset_trim),
        .done      (preset_done),
        .error     (preset_error),
        .offset    (preset_offset)
    );

    always begin
        if ($isunknown(preset_trim) || $isunknown(preset_sel_03)) begin
            #(CLK_PERIOD);
        end else begin
            #(0.5e9 / model_hz(TRIMMED, preset_f12_hz, 0.0, preset_trim, preset_sel_03 ? 0.3 : 1.2));
            preset_fout = ~preset_fout;
        end
    end

    // Record the product instance
    real  release_time;
    real  done_time;
    real  sel_in_time;
    real  last_rise_time;
    real  stop_time;
    int   walk [0:15];
    int   walk_length;
    int   last_walk_code;
    int   preset_walk [0:15];
    int   preset_walk_length;
    int   late_codes;
    int   rearmed_steps;
    int   counts_on_applying_edge;
    bit   step_applied;
    int   overlaps;
    int   gated_edges_after_done;
    int   range_errors;
    logic range_at_release;
    logic [2:0] last_selects;

    always @(posedge fout)
        last_rise_time = $realtime;

    always @(trim)
        if (rst_n && !done && sel_12 && ($realtime - last_rise_time > 4.0 * CLK_PERIOD))
            late_codes++;

    // Sample the walk between clock edges, so that a code set together with DONE is kept
    always @(negedge clk) begin
        if (rst_n && walk_length > 0 && trim !== last_walk_code) begin
            if (walk_length < 16)
                walk[walk_length] = trim;
            walk_length++;
            last_walk_code = trim;
        end
    end

    always @(preset_trim) begin
        if (rst_n && !preset_done) begin
            if (preset_walk_length < 16)
                preset_walk[preset_walk_length] = preset_trim;
            preset_walk_length++;
        end
    end

    always @(posedge done)
        done_time = $realtime;

    // Check that each search step counts from the edge after the one that applied its code
    // The values are read before the edge updates them, so a step applied on one edge shows ARM on the next.
    always @(posedge dut.gated_clk) begin
        if (step_applied) begin
            if (dut.state == STATE_ARM)
                rearmed_steps++;
            else
                counts_on_applying_edge++;
        end
        step_applied = rst_n && dut.measured && (dut.phase == PHASE_SEARCH);
    end

    always @(posedge sel_in)
        sel_in_time = $realtime;

    always @(posedge dut.gated_clk)
        if (done)
            gated_edges_after_done++;

    // Check break-before-make on the falling clock edge
    always @(negedge clk) begin
        if ((sel_in + sel_12 + sel_03) > 1)
            overlaps++;
        if ({sel_in, sel_12, sel_03} != 3'b000 && last_selects != 3'b000
            && {sel_in, sel_12, sel_03} != last_selects)
            overlaps++;
        last_selects = {sel_in, sel_12, sel_03};
    end

    // Check the range tap: low with VREF12, RANGE at release with VREF03 and VIN
    always @(negedge clk) begin
        if (rst_n) begin
            if (sel_12 && range_tap !== 1'b0)
                range_errors++;
            if ((sel_03 || sel_in) && range_tap !== range_at_release)
                range_errors++;
        end
    end

    // Stop the converter output at the chosen point
    always @(negedge clk) begin
        if (rst_n && !fout_stopped && !done) begin
            case (stop_point)
                STOP_SETTLE:    fout_stopped = dut.state == STATE_SETTLE_12;
                STOP_SEARCH:    fout_stopped = walk_length >= 3;
                STOP_NEIGHBOUR: fout_stopped = dut.phase == PHASE_NEIGHBOUR;
                STOP_OFFSET:    fout_stopped = dut.phase == PHASE_OFFSET && dut.state == STATE_COUNT;
                default:        fout_stopped = 1'b0;
            endcase
            if (fout_stopped)
                stop_time = $realtime;
        end
    end

    // Release reset with RANGE set, and start the records afresh
    task automatic release_reset(input logic range_value);
        walk_length = 0;
        preset_walk_length = 0;
        late_codes = 0;
        rearmed_steps = 0;
        counts_on_applying_edge = 0;
        step_applied = 1'b0;
        overlaps = 0;
        gated_edges_after_done = 0;
        range_errors = 0;
        last_selects = 3'b000;
        done_time = -1.0;
        sel_in_time = -1.0;
        stop_time = -1.0;
        range_pin = range_value;
        -> converter_restart;
        #(10.0 * CLK_PERIOD);
        @(negedge clk);
        rst_n = 1'b1;
        release_time = $realtime;
        range_at_release = range_value;
        walk[0] = trim;
        last_walk_code = trim;
        walk_length = 1;
        preset_walk[0] = preset_trim;
        preset_walk_length = 1;
    endtask

    // Wait for both instances, bounded by the DONE limit
    task automatic wait_for_done();
        fork
            wait (done && preset_done);
            #(LIMIT_NS);
        join_any
        disable fork;
        #(10.0 * CLK_PERIOD);
    endtask

    // Run one calibration from reset on the behavioural converter
    task automatic calibrate(input int case_mode, input real case_f12_hz, input real case_fixed_hz);
        rst_n = 1'b0;
        mode = case_mode;
        f12_hz = case_f12_hz;
        fixed_hz = case_fixed_hz;
        stop_point = RUNNING;
        fout_stopped = 1'b0;
        release_reset(1'b0);
        wait_for_done();
    endtask

    // Run one calibration from reset on the table, with RANGE changed after release if asked
    task automatic calibrate_table(input int corner, input real scale, input logic range_value,
                                   input int stop, input bit flip_range);
        rst_n = 1'b0;
        mode = TABLE;
        table_corner = corner;
        table_scale = scale;
        stop_point = stop;
        fout_stopped = 1'b0;
        release_reset(range_value);
        if (flip_range) begin
            #(1000.0);
            range_pin = !range_value;
        end
        wait_for_done();
    endtask

    function automatic string walk_text(input int length, input bit preset_walk_wanted);
        string text;
        text = "";
        for (int i = 0; i < length && i < 16; i++)
            text = {text, $sformatf(" %0d", preset_walk_wanted ? preset_walk[i] : walk[i])};
        return text;
    endfunction

    // Check a calibration that ends without error
    task automatic check_good(input string name, input logic [4:0] code,
                              input string expected_walk);
        real kept_hz;
        real offset_hz;
        int  untrimmed;

        $display("%s: code %0d, walk%s, offset %0d, done after %0.2f us",
                 name, trim, walk_text(walk_length, 0), offset, (done_time - release_time) / 1000.0);
        check({name, " done"}, done === 1'b1);
        check({name, " no error"}, error === 1'b0);
        check({name, " done before 200 us"}, done_time > 0.0 && done_time - release_time < LIMIT_NS);
        check({name, " kept code"}, trim === code);
        check({name, " input selected"}, {sel_in, sel_12, sel_03} === 3'b100);
        check({name, " wait before done"}, sel_in_time > 0.0
              && (done_time - sel_in_time - SETTLE_NS) < 0.1 && (done_time - sel_in_time - SETTLE_NS) > -0.1);
        check({name, " break before make"}, overlaps == 0);
        check({name, " codes applied on edges"}, late_codes == 0);
        check({name, " counts start after the applying edge"}, counts_on_applying_edge == 0 && rearmed_steps >= 5);
        check({name, " clock stopped"}, gated_edges_after_done <= 1);
        check({name, " range tap low"}, range_tap === 1'b0 && range_errors == 0);

        check({name, " search walk"}, walk_text(walk_length, 1'b0) == expected_walk);

        if (mode == FIXED) begin
            kept_hz = fixed_hz;
            offset_hz = fixed_hz;
        end else begin
            kept_hz = model_hz(mode, f12_hz, fixed_hz, code, 1.2);
            offset_hz = model_hz(mode, f12_hz, fixed_hz, code, 0.3);
        end
        check({name, " offset count"}, offset >= $floor(eight_periods(offset_hz)) - 1
              && offset <= $ceil(eight_periods(offset_hz)) + 1);

        untrimmed = dut.untrimmed_count;
        check({name, " untrimmed count"},
              untrimmed >= $floor(eight_periods(model_hz(mode, f12_hz, fixed_hz, 5'd16, 1.2))) - 1
              && untrimmed <= $ceil(eight_periods(model_hz(mode, f12_hz, fixed_hz, 5'd16, 1.2))) + 1);
        check({name, " kept count in range"}, dut.kept_count >= 438 && dut.kept_count <= 451);
    endtask

    // Check a calibration that ends with error
    task automatic check_error(input string name, input real expected_ns, input real tolerance_ns);
        $display("%s: code %0d, walk%s, error %0b, done after %0.2f us",
                 name, trim, walk_text(walk_length, 0), error, (done_time - release_time) / 1000.0);
        check({name, " done"}, done === 1'b1);
        check({name, " error"}, error === 1'b1);
        check({name, " done before 200 us"}, done_time > 0.0 && done_time - release_time < LIMIT_NS);
        check({name, " selects low"}, {sel_in, sel_12, sel_03} === 3'b000);
        check({name, " range tap low"}, range_tap === 1'b0);
        check({name, " break before make"}, overlaps == 0);
        check({name, " clock stopped"}, gated_edges_after_done <= 1);
        if (expected_ns > 0.0)
            check({name, " error time"}, (done_time - release_time - expected_ns) < tolerance_ns
                  && (done_time - release_time - expected_ns) > -tolerance_ns);
    endtask

    // Work the search rule from the table
    // Each count may be either neighbour of eight periods over the clock period, because the
    // synchronizer places both ends of the count on clock edges. Every choice of counts is
    // followed, so the logic must end on one of the outcomes found.
    string outcomes [0:OUTCOMES - 1];
    int    outcome_count;

    function automatic real case_hz(input int select, input int range_value, input int code);
        return table_scale * table_hz[table_index(table_corner, select, range_value, code)];
    endfunction

    function automatic int count_low(input real hz);
        return int'($floor(eight_periods(hz) - 0.001));
    endfunction

    function automatic int count_high(input real hz);
        return int'($ceil(eight_periods(hz) + 0.001));
    endfunction

    function automatic int nearness(input int count);
        return (9 * count > 4000) ? 9 * count - 4000 : 4000 - 9 * count;
    endfunction

    // Give the count of one choice, or -1 past the last count that the code can give
    function automatic int chosen_count(input int code, input int choice);
        real hz;
        hz = case_hz(SELECT_12, 0, code);
        if (hz <= 0.0 || count_low(hz) + choice > count_high(hz))
            return -1;
        return count_low(hz) + choice;
    endfunction

    function automatic string outcome_text(input string walk_codes, input int code, input int count,
                                           input bit kept_error);
        return $sformatf("walk%s, code %0d, count %0d, error %0d", walk_codes, code, count, kept_error);
    endfunction

    task automatic work_search_rule();
        int    codes [0:5];
        int    counts [0:5];
        int    rest;
        int    code;
        int    kept;
        int    kept_count;
        int    last;
        bit    valid;
        bit    known;
        string walk_codes;
        string outcome;

        outcome_count = 0;
        for (int combination = 0; combination < OUTCOMES; combination++) begin
            rest = combination;
            valid = 1'b1;
            code = 0;

            // Approximate from the top bit down
            for (int step = 0; step < 5; step++) begin
                codes[step] = code | (1 << (4 - step));
                counts[step] = chosen_count(codes[step], rest % 3);
                rest = rest / 3;
                valid &= counts[step] >= 0;
                code = (9 * counts[step] > 4000) ? codes[step] : codes[step] & ~(1 << (4 - step));
            end

            // Measure the other code of the bracket
            codes[5] = (codes[4] == code && code < 31) ? code + 1 : code;
            counts[5] = chosen_count(codes[5], rest % 3);
            valid &= counts[5] >= 0;

            // Keep the fifth code unless the sixth is strictly nearer
            if (nearness(counts[5]) < nearness(counts[4])) begin
                kept = codes[5];
                kept_count = counts[5];
            end else begin
                kept = codes[4];
                kept_count = counts[4];
            end

            if (valid) begin
                walk_codes = $sformatf(" %0d", codes[0]);
                last = codes[0];
                for (int i = 1; i < 6; i++) begin
                    if (codes[i] != last)
                        walk_codes = {walk_codes, $sformatf(" %0d", codes[i])};
                    last = codes[i];
                end
                if (kept != last)
                    walk_codes = {walk_codes, $sformatf(" %0d", kept)};

                outcome = outcome_text(walk_codes, kept, kept_count, nearness(kept_count) > 59);
                known = 1'b0;
                for (int i = 0; i < outcome_count; i++)
                    known |= outcomes[i] == outcome;
                if (!known) begin
                    outcomes[outcome_count] = outcome;
                    outcome_count++;
                end
            end
        end
    endtask

    // Check a calibration on the table against the search rule
    task automatic check_table(input string name);
        string outcome;
        bit    allowed;
        real   offset_hz;
        real   untrimmed_hz;

        work_search_rule();
        outcome = outcome_text(walk_text(walk_length, 0), trim, dut.kept_count, error);
        $display("%s: %s, offset %0d, range tap %b, done after %0.2f us",
                 name, outcome, offset, range_tap, (done_time - release_time) / 1000.0);
        allowed = 1'b0;
        for (int i = 0; i < outcome_count; i++)
            allowed |= outcomes[i] == outcome;
        if (!allowed)
            for (int i = 0; i < outcome_count; i++)
                $display("  the rule gives %s", outcomes[i]);

        check({name, " done"}, done === 1'b1);
        check({name, " done before 200 us"}, done_time > 0.0 && done_time - release_time < LIMIT_NS);
        check({name, " outcome follows the search rule"}, allowed);
        check({name, " break before make"}, overlaps == 0);
        check({name, " clock stopped"}, gated_edges_after_done <= 1);
        check({name, " range tap low with VREF12, RANGE at release after"}, range_errors == 0);

        untrimmed_hz = case_hz(SELECT_12, 0, 16);
        check({name, " untrimmed count"}, untrimmed_hz > 0.0 && dut.untrimmed_count >= count_low(untrimmed_hz)
              && dut.untrimmed_count <= count_high(untrimmed_hz));

        if (error === 1'b0) begin
            offset_hz = case_hz(SELECT_03, range_at_release, trim);
            check({name, " input selected"}, {sel_in, sel_12, sel_03} === 3'b100);
            check({name, " wait before done"}, sel_in_time > 0.0
                  && (done_time - sel_in_time - SETTLE_NS) < 0.1 && (done_time - sel_in_time - SETTLE_NS) > -0.1);
            check({name, " codes applied on edges"}, late_codes == 0);
            check({name, " counts start after the applying edge"}, counts_on_applying_edge == 0
                  && rearmed_steps >= 5);
            check($sformatf("%s range tap %0b", name, range_at_release), range_tap === range_at_release);
            check($sformatf("%s offset count at 0.3 V in range %0b", name, range_at_release), offset_hz > 0.0
                  && offset >= count_low(offset_hz) && offset <= count_high(offset_hz));
        end else begin
            check({name, " selects low"}, {sel_in, sel_12, sel_03} === 3'b000);
            check({name, " range tap low"}, range_tap === 1'b0);
        end
    endtask

    // Check an output that stops
    // Once counting has begun, the error comes 1026 to 1027 clock periods after the last rising edge:
    // two to three periods through the synchronizer and 1024 periods of the edge timer. Stopped in the
    // settle, it comes 1224.5 periods after release: the start, 200 periods of settle and 1024 more.
    task automatic check_stopped(input string name, input bit in_settle);
        real silence;
        real after_release;
        silence = (done_time - last_rise_time) / CLK_PERIOD;
        after_release = (done_time - release_time) / CLK_PERIOD;
        check_error(name, -1.0, 0.0);
        if (in_settle)
            $display("%s: output stopped at %0.2f us, error %0.2f clock periods after release",
                     name, (stop_time - release_time) / 1000.0, after_release);
        else
            $display("%s: output stopped at %0.2f us, error %0.2f clock periods after the last edge",
                     name, (stop_time - release_time) / 1000.0, silence);
        check({name, " output stopped"}, stop_time > 0.0);
        if (in_settle)
            check({name, " edge timeout"}, after_release > 1224.4 && after_release < 1224.6);
        else
            check({name, " edge timeout"}, silence > 1025.99 && silence < 1027.01);
    endtask

    // Assert reset in one state, check every output, and release with the next RANGE
    task automatic reset_at(input string name, input int state, input int phase, input logic next_range);
        int cycles;
        #(CLK_PERIOD / 4.0);
        cycles = 0;
        while (!(dut.state == state && (phase < 0 || dut.phase == phase)) && cycles < 8000) begin
            @(negedge clk);
            cycles++;
        end
        check({name, " reached"}, cycles < 8000);
        rst_n = 1'b0;
        #1;
        check({name, " outputs at their reset values"},
              {range_tap, sel_in, sel_12, sel_03, trim, done, error, offset}
              === {4'b0000, 5'd16, 2'b00, 12'd0});
        fout_stopped = 1'b0;
        stop_point = RUNNING;
        release_reset(next_range);
    endtask

    // Run every case on one corner of the table
    task automatic run_corner(input int corner);
        string name;
        real   centre;
        int    end_codes [0:8];

        name = corner_names[corner];
        table_corner = corner;
        table_scale = 1.0;
        centre = TARGET_HZ / case_hz(SELECT_12, 0, 16);
        $display("%s: converter table, %0.1f kHz at code 16 and 1.2 V", name, case_hz(SELECT_12, 0, 16) / 1000.0);

        // Run the table as it stands
        calibrate_table(corner, 1.0, 1'b0, RUNNING, 1'b0);
        check_table({name, " as tabled"});

        // Move the end code over the trim, both ranges in turn
        // Put the end code 0.4% above the target, so that no count of the search is within one of it.
        end_codes = '{0, 3, 8, 12, 16, 20, 24, 28, 31};
        for (int i = 0; i < 9; i++) begin
            table_scale = 1.0;
            calibrate_table(corner, 1.004 * TARGET_HZ / case_hz(SELECT_12, 0, end_codes[i]), i % 2, RUNNING, 1'b0);
            check_table($sformatf("%s end code %0d, range %0d", name, end_codes[i], i % 2));
        end

        // Put the target midway between two codes
        table_scale = 1.0;
        calibrate_table(corner, TARGET_HZ / $sqrt(case_hz(SELECT_12, 0, 9) * case_hz(SELECT_12, 0, 10)),
                        1'b1, RUNNING, 1'b0);
        check_table({name, " between codes 9 and 10"});
        table_scale = 1.0;
        calibrate_table(corner, TARGET_HZ / $sqrt(case_hz(SELECT_12, 0, 22) * case_hz(SELECT_12, 0, 23)),
                        1'b0, RUNNING, 1'b0);
        check_table({name, " between codes 22 and 23"});

        // Run 1% past the target at the end codes
        table_scale = 1.0;
        calibrate_table(corner, 0.99 * TARGET_HZ / case_hz(SELECT_12, 0, 31), 1'b1, RUNNING, 1'b0);
        check_table({name, " 1% slow at code 31"});
        check({name, " 1% slow at code 31 keeps 31"}, trim === 5'd31 && error === 1'b0);
        table_scale = 1.0;
        calibrate_table(corner, 1.01 * TARGET_HZ / case_hz(SELECT_12, 0, 0), 1'b0, RUNNING, 1'b0);
        check_table({name, " 1% fast at code 0"});
        check({name, " 1% fast at code 0 keeps 0"}, trim === 5'd0 && error === 1'b0);

        // Change RANGE after release
        calibrate_table(corner, centre, 1'b1, RUNNING, 1'b1);
        check_table({name, " RANGE 1 at release, 0 after"});
        calibrate_table(corner, centre, 1'b0, RUNNING, 1'b1);
        check_table({name, " RANGE 0 at release, 1 after"});

        // Stop the output in each phase
        calibrate_table(corner, centre, 1'b1, STOP_SETTLE, 1'b0);
        check_stopped({name, " output stopped in the settle"}, 1'b1);
        calibrate_table(corner, centre, 1'b1, STOP_SEARCH, 1'b0);
        check_stopped({name, " output stopped in the search"}, 1'b0);
        calibrate_table(corner, centre, 1'b1, STOP_NEIGHBOUR, 1'b0);
        check_stopped({name, " output stopped in the neighbour step"}, 1'b0);
        calibrate_table(corner, centre, 1'b1, STOP_OFFSET, 1'b0);
        check_stopped({name, " output stopped in the offset count"}, 1'b0);

        // Run slow oscillators
        table_scale = 1.0;
        calibrate_table(corner, 150.0e3 / case_hz(SELECT_12, 0, 16), 1'b1, RUNNING, 1'b0);
        check_error({name, " 150 kHz oscillator"}, WATCHDOG_NS, 1.5 * CLK_PERIOD);
        table_scale = 1.0;
        calibrate_table(corner, 20.0e3 / case_hz(SELECT_12, 0, 16), 1'b1, RUNNING, 1'b0);
        check_error({name, " 20 kHz oscillator"}, -1.0, 0.0);
        check({name, " 20 kHz oscillator stops on the edge timer"},
              done_time - release_time < SETTLE_NS + 2.0 * 1030.0 * CLK_PERIOD);

        // Saturate the first count, 70 kHz at code 16
        table_scale = 1.0;
        calibrate_table(corner, 70.0e3 / case_hz(SELECT_12, 0, 16), 1'b1, RUNNING, 1'b0);
        check_error({name, " count saturation"}, -1.0, 0.0);
        check({name, " count saturation at 4095"}, dut.count == 12'd4095 && walk_length == 1);

        // Reach the watchdog in the second step, 80.5 kHz at code 16
        table_scale = 1.0;
        calibrate_table(corner, 80.5e3 / case_hz(SELECT_12, 0, 16), 1'b1, RUNNING, 1'b0);
        check_error({name, " watchdog"}, WATCHDOG_NS, 1.5 * CLK_PERIOD);
        check({name, " watchdog in the second step"}, walk_length == 2 && dut.count < 12'd4095);

        // Assert reset in each state, stopping the output first for an error
        rst_n = 1'b0;
        mode = TABLE;
        table_corner = corner;
        table_scale = centre;
        stop_point = STOP_SETTLE;
        fout_stopped = 1'b0;
        release_reset(1'b1);
        reset_at({name, " reset after an error"}, STATE_STOPPED, -1, 1'b0);
        reset_at({name, " reset in START"}, STATE_START, -1, 1'b1);
        reset_at({name, " reset in SETTLE_12"}, STATE_SETTLE_12, -1, 1'b0);
        reset_at({name, " reset in ARM"}, STATE_ARM, PHASE_SEARCH, 1'b1);
        reset_at({name, " reset in COUNT of the search"}, STATE_COUNT, PHASE_SEARCH, 1'b0);
        reset_at({name, " reset in the neighbour step"}, STATE_COUNT, PHASE_NEIGHBOUR, 1'b1);
        reset_at({name, " reset in GAP_03"}, STATE_GAP_03, -1, 1'b0);
        reset_at({name, " reset in SETTLE_03"}, STATE_SETTLE_03, -1, 1'b1);
        reset_at({name, " reset in COUNT of the offset"}, STATE_COUNT, PHASE_OFFSET, 1'b0);
        reset_at({name, " reset in GAP_IN"}, STATE_GAP_IN, -1, 1'b1);
        reset_at({name, " reset in SETTLE_IN"}, STATE_SETTLE_IN, -1, 1'b0);
        reset_at({name, " reset after DONE"}, STATE_STOPPED, -1, 1'b1);
        wait_for_done();
        check_table({name, " after the resets"});
    endtask

    initial begin
        string table_path;

        $display("tb_vfc_cal: calibration logic bench");

        // Run converters that the trim can reach
        calibrate(TRIMMED, 792.0e3, 0.0);
        check_good("trimmed fast", 5'd10, " 16 8 12 10 11 10");

        calibrate(TRIMMED, 650.0e3, 0.0);
        check_good("trimmed slow", 5'd23, " 16 24 20 22 23 22 23");

        // Run fixed periods on either side of the target
        calibrate(FIXED, 0.0, 1.0e9 / 1400.0);
        check_good("fixed 1400 ns", 5'd31, " 16 24 28 30 31");

        calibrate(FIXED, 0.0, 1.0e9 / 1375.0);
        check_good("fixed 1375 ns", 5'd1, " 16 8 4 2 1 0 1");

        // Run the edges of the error window, 451 counts kept and 452 rejected
        calibrate(FIXED, 0.0, 8.0e9 / (451.0 * CLK_PERIOD));
        check_good("fixed 451 counts", 5'd31, " 16 24 28 30 31");
        check("fixed 451 counts kept", dut.kept_count == 451);

        calibrate(FIXED, 0.0, 8.0e9 / (452.0 * CLK_PERIOD));
        check_error("fixed 452 counts", -1.0, 0.0);
        check("fixed 452 counts kept", dut.kept_count == 452);

        calibrate(FIXED, 0.0, 8.0e9 / (438.0 * CLK_PERIOD));
        check_good("fixed 438 counts", 5'd1, " 16 8 4 2 1 0 1");
        check("fixed 438 counts kept", dut.kept_count == 438);

        calibrate(FIXED, 0.0, 8.0e9 / (437.0 * CLK_PERIOD));
        check_error("fixed 437 counts", -1.0, 0.0);

        // Run converters beyond the trim range
        calibrate(TRIMMED, 500.0e3, 0.0);
        check_error("too slow to trim", -1.0, 0.0);
        check("too slow to trim code", trim === 5'd31);

        calibrate(TRIMMED, 1000.0e3, 0.0);
        check_error("too fast to trim", -1.0, 0.0);
        check("too fast to trim code", trim === 5'd0);

        // Run the fault cases
        calibrate(STUCK, 0.0, 0.0);
        check_error("stuck output", (1.0 + 200.0 + 1024.0) * CLK_PERIOD, 2.0 * CLK_PERIOD);

        calibrate(FIXED, 0.0, 1.0e9 / 16000.0);
        check_error("count saturation", -1.0, 0.0);
        check("count saturation before watchdog", done_time - release_time < WATCHDOG_NS - 1000.0);

        calibrate(FIXED, 0.0, 1.0e9 / 12500.0);
        check_error("watchdog", WATCHDOG_NS, 1.5 * CLK_PERIOD);

        // Run one search step from code 12 with bit 2 under trial
        preset_f12_hz = 792.0e3;
        calibrate(FIXED, 0.0, 1.0e9 / 1400.0);
        $display("preset above target: walk%s, code %0d", walk_text(preset_walk_length, 1), preset_trim);
        check("preset above target clears bit 2", preset_walk[0] == 12 && preset_walk[1] == 10);
        check("preset above target code", preset_trim === 5'd10 && preset_error === 1'b0);

        preset_f12_hz = 720.0e3;
        calibrate(FIXED, 0.0, 1.0e9 / 1400.0);
        $display("preset below target: walk%s, code %0d", walk_text(preset_walk_length, 1), preset_trim);
        check("preset below target keeps bit 2", preset_walk[0] == 12 && preset_walk[1] == 14);
        check("preset below target code", preset_trim === 5'd16 && preset_error === 1'b0);

        // Run every corner of the converter table
        if ($value$plusargs("table=%s", table_path))
            read_table(table_path);
        else
            check("converter table given by +table=", 1'b0);
        for (int corner = 0; corner < corner_count; corner++)
            run_corner(corner);

        $display("tb_vfc_cal: checks %0d, errors %0d", checks, errors);
        // Fail the run by its exit status alone, because a fatal message would read as a crash
        if (errors != 0)
            $finish_and_return(1);
        $finish;
    end

endmodule
