// Calibration logic reset test

`timescale 1ns / 1ps

module tb_reset;

    localparam real CLK_PERIOD = 25.0;

    logic clk   = 1'b0;
    logic rst_n = 1'b1;
    logic fout  = 1'b0;

    // Hold RANGE high so that the range tap leaves its reset value
    logic range_pin = 1'b1;
    bit   clock_running = 1'b1;

    logic        range_tap, sel_in, sel_12, sel_03, done, error;
    logic [4:0]  trim;
    logic [11:0] offset;

    int checks  = 0;
    int unknown = 0;
    int wrong   = 0;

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

    always #(CLK_PERIOD / 2.0) if (clock_running) clk = ~clk;
    always #700 fout = ~fout;

    // Count unknown and wrong outputs
    task automatic sample(input string when, input bit in_reset);
        logic [22:0] outputs;
        outputs = {range_tap, sel_in, sel_12, sel_03, trim, done, error, offset};
        checks++;
        if ($isunknown(outputs)) begin
            unknown++;
            $display("  FAIL %s: unknown output %b at %0t", when, outputs, $time);
        end else if (in_reset && outputs !== {4'b0000, 5'd16, 2'b00, 12'd0}) begin
            wrong++;
            $display("  FAIL %s: output %b is not the reset value", when, outputs);
        end
    endtask

    initial begin
        $display("tb_reset: outputs after reset");

        // Assert reset with the clock running
        #(3.0 * CLK_PERIOD);
        rst_n = 1'b0;
        #1;
        sample("reset asserted", 1'b1);
        repeat (4) @(negedge clk);
        sample("reset held", 1'b1);

        // Release reset and sample every cycle
        rst_n = 1'b1;
        repeat (2000) begin
            @(negedge clk);
            sample("running", 1'b0);
        end

        // Assert reset during a measurement
        rst_n = 1'b0;
        #1;
        sample("reset during search", 1'b1);
        @(negedge clk);
        rst_n = 1'b1;

        // Wait for done, then reset with the clock stopped
        wait (done === 1'b1);
        sample("done", 1'b0);
        $display("  done after %0t, error %b, trim %0d, offset %0d, range tap %b",
                 $time, error, trim, offset, range_tap);
        @(negedge clk);
        clock_running = 1'b0;
        #100;
        rst_n = 1'b0;
        #1;
        sample("reset with clock stopped", 1'b1);
        #100;
        rst_n = 1'b1;
        clock_running = 1'b1;
        repeat (10) begin
            @(negedge clk);
            sample("restart", 1'b0);
        end

        $display("tb_reset: unknown outputs %0d, wrong reset values %0d", unknown, wrong);
        $display("tb_reset: %0d passed, %0d failed", checks - unknown - wrong, unknown + wrong);
        // Fail the run by its exit status alone, because a fatal message would read as a crash
        if (unknown + wrong != 0)
            $finish_and_return(1);
        $finish;
    end

endmodule
