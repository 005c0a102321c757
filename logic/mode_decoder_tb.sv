// Mode decoder testbench

`timescale 1ns / 1ps

module mode_decoder_tb;

    // Mode pins with the on-chip weak pull-downs
    logic log_drive = 1'bz;
    logic tm1_drive = 1'bz;
    logic tm0_drive = 1'bz;
    tri0 log;
    tri0 tm1;
    tri0 tm0;
    assign log = log_drive;
    assign tm1 = tm1_drive;
    assign tm0 = tm0_drive;

    logic nrm, nrmb, lo, lob, hi, hib, tn, tnb, lin, linb;

    // Keep every output in one named vector, because $isunknown on a
    // concatenation gives wrong answers in Icarus.
    logic [9:0] outputs;
    assign outputs = {nrm, nrmb, lo, lob, hi, hib, tn, tnb, lin, linb};

    int checks = 0;
    int failures = 0;

    mode_decoder dut (
        .log(log),
        .tm1(tm1),
        .tm0(tm0),
        .nrm(nrm),
        .nrmb(nrmb),
        .lo(lo),
        .lob(lob),
        .hi(hi),
        .hib(hib),
        .tn(tn),
        .tnb(tnb),
        .lin(lin),
        .linb(linb)
    );

    // Compare the outputs with one row of the mode table
    task automatic check_outputs(input string label, input logic nrm_level, input logic lo_level,
                                 input logic hi_level, input logic tn_level, input logic lin_level);
        logic [9:0] expected;
        string names [10];
        int row_failures;

        names = '{"nrm", "nrmb", "lo", "lob", "hi", "hib", "tn", "tnb", "lin", "linb"};
        expected = {nrm_level, ~nrm_level, lo_level, ~lo_level, hi_level, ~hi_level,
                    tn_level, ~tn_level, lin_level, ~lin_level};
        row_failures = 0;

        checks++;
        if ($isunknown(outputs)) begin
            $display("tb: FAIL %s: unknown or floating outputs %b", label, outputs);
            row_failures++;
        end

        for (int index = 0; index < 10; index++) begin
            checks++;
            if (outputs[9 - index] !== expected[9 - index]) begin
                $display("tb: FAIL %s: %s is %b, expected %b", label, names[index],
                         outputs[9 - index], expected[9 - index]);
                row_failures++;
            end
        end

        failures += row_failures;
        if (row_failures == 0)
            $display("tb: %s: pins %b%b%b, outputs %b, ok", label, log, tm1, tm0, outputs);
    endtask

    // Check the power-up state before any pin has been driven
    task automatic power_up(input string mode, input logic nrm_level, input logic lo_level,
                            input logic hi_level, input logic tn_level, input logic lin_level);
        if (log_drive !== 1'bz || tm1_drive !== 1'bz || tm0_drive !== 1'bz) begin
            $display("tb: FAIL power-up: the pins were driven before the power-up check");
            failures++;
        end
        #10;
        check_outputs({"power-up, pins open, ", mode}, nrm_level, lo_level, hi_level, tn_level,
                      lin_level);
    endtask

    // Drive one code and check its mode
    task automatic check_mode(input string mode, input logic log_level, input logic tm1_level,
                              input logic tm0_level, input logic nrm_level, input logic lo_level,
                              input logic hi_level, input logic tn_level, input logic lin_level);
        log_drive = log_level;
        tm1_drive = tm1_level;
        tm0_drive = tm0_level;
        #10;
        check_outputs({"code ", mode}, nrm_level, lo_level, hi_level, tn_level, lin_level);
    endtask

    initial begin
        $display("tb: mode decoder");

        // Run the rows of the mode table
        `include "modes.svh"

        $display("tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
