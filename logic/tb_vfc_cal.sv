// Calibration logic bench

`timescale 1ns / 1ps

module tb_vfc_cal;

    localparam real CLK_PERIOD  = 25.0;
    localparam real CLK_HZ      = 40.0e6;
    localparam real LIMIT_NS    = 200000.0;
    localparam real SETTLE_NS   = 5000.0;
    localparam real WATCHDOG_NS = 190000.0;

    // Converter model modes
    localparam int TRIMMED = 0;
    localparam int FIXED   = 1;
    localparam int STUCK   = 2;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;

    int passed = 0;
    int failed = 0;

    always #(CLK_PERIOD / 2.0) clk = ~clk;

    // Check one condition
    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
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

    // Product instance
    logic        fout = 1'b0;
    logic        sel_in, sel_12, sel_03, done, error;
    logic [4:0]  trim;
    logic [11:0] offset;

    int  mode      = TRIMMED;
    real f12_hz    = 720.0e3;
    real fixed_hz  = 720.0e3;
    real vin_volts = 0.9;
    real volts     = 1.2;

    vfc_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .fout   (fout),
        .sel_in (sel_in),
        .sel_12 (sel_12),
        .sel_03 (sel_03),
        .trim   (trim),
        .done   (done),
        .error  (error),
        .offset (offset)
    );

    always @(sel_in or sel_12 or sel_03) begin
        if (sel_12)
            volts = 1.2;
        else if (sel_03)
            volts = 0.3;
        else if (sel_in)
            volts = vin_volts;
    end

    // Hold the output still while the trim code is unknown
    always begin
        if (mode == STUCK || $isunknown(trim)) begin
            fout = 1'b0;
            #(CLK_PERIOD);
        end else begin
            #(0.5e9 / model_hz(mode, f12_hz, fixed_hz, trim, volts));
            fout = ~fout;
        end
    end

    // Preset instance for one search step
    logic        preset_fout = 1'b0;
    logic        preset_sel_in, preset_sel_12, preset_sel_03, preset_done, preset_error;
    logic [4:0]  preset_trim;
    logic [11:0] preset_offset;
    real         preset_f12_hz = 720.0e3;

    vfc_cal #(
        .START_CODE (12),
        .START_BIT  (2)
    ) preset (
        .clk    (clk),
        .rst_n  (rst_n),
        .fout   (preset_fout),
        .sel_in (preset_sel_in),
        .sel_12 (preset_sel_12),
        .sel_03 (preset_sel_03),
        .trim   (preset_trim),
        .done   (preset_done),
        .error  (preset_error),
        .offset (preset_offset)
    );

    always begin
        if ($isunknown({preset_trim, preset_sel_03})) begin
            #(CLK_PERIOD);
        end else begin
            #(0.5e9 / model_hz(TRIMMED, preset_f12_hz, 0.0, preset_trim, preset_sel_03 ? 0.3 : 1.2));
            preset_fout = ~preset_fout;
        end
    end

    // Record the product instance
    real release_time;
    real done_time;
    real sel_in_time;
    real last_rise_time;
    int  walk [0:15];
    int  walk_length;
    int  preset_walk [0:15];
    int  preset_walk_length;
    int  late_codes;
    int  rearmed_steps;
    int  counts_on_applying_edge;
    bit  step_applied;
    int  overlaps;
    int  gated_edges_after_done;
    logic [2:0] last_selects;

    always @(posedge fout)
        last_rise_time = $realtime;

    always @(trim) begin
        if (rst_n && !done) begin
            if (walk_length < 16)
                walk[walk_length] = trim;
            walk_length++;
            if (sel_12 && ($realtime - last_rise_time > 4.0 * CLK_PERIOD))
                late_codes++;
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
    // The values are read before the edge updates them, so a step applied on one edge shows ARM (2) on the next.
    always @(posedge dut.gated_clk) begin
        if (step_applied) begin
            if (dut.state == 2)
                rearmed_steps++;
            else
                counts_on_applying_edge++;
        end
        step_applied = rst_n && dut.measured && (dut.phase == 0);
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

    // Run one calibration from reset
    task automatic calibrate(input int case_mode, input real case_f12_hz, input real case_fixed_hz);
        rst_n = 1'b0;
        mode = case_mode;
        f12_hz = case_f12_hz;
        fixed_hz = case_fixed_hz;
        walk_length = 0;
        preset_walk_length = 0;
        late_codes = 0;
        rearmed_steps = 0;
        counts_on_applying_edge = 0;
        step_applied = 1'b0;
        overlaps = 0;
        gated_edges_after_done = 0;
        last_selects = 3'b000;
        done_time = -1.0;
        sel_in_time = -1.0;
        #(10.0 * CLK_PERIOD);
        @(negedge clk);
        rst_n = 1'b1;
        release_time = $realtime;
        walk[0] = trim;
        walk_length = 1;
        preset_walk[0] = preset_trim;
        preset_walk_length = 1;
        fork
            wait (done && preset_done);
            #(LIMIT_NS);
        join_any
        disable fork;
        #(10.0 * CLK_PERIOD);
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
        check({name, " break before make"}, overlaps == 0);
        check({name, " clock stopped"}, gated_edges_after_done <= 1);
        if (expected_ns > 0.0)
            check({name, " error time"}, (done_time - release_time - expected_ns) < tolerance_ns
                  && (done_time - release_time - expected_ns) > -tolerance_ns);
    endtask

    initial begin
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

        $display("tb_vfc_cal: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_vfc_cal failed");
        $finish;
    end

endmodule
