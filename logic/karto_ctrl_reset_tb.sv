// -----------------------------------------------------------------------------
// karto_ctrl_reset_tb.sv    Reset of the test register from unknown inputs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module karto_ctrl_reset_tb;

    localparam int HALF_PERIOD = 10;

    logic rst_n;
    logic sclk;
    logic sdi;
    logic sle;
    logic mode0;
    logic mode1;
    logic en2, en3, en4;
    logic sel1, sel2, sel3, sel4, sel5, sel6, sel7;

    karto_ctrl dut (.*);

    int checks    = 0;
    int failures  = 0;
    int x_outputs = 0;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    // Every X or Z output bit counts once. Known values must also be those of
    // a cleared register, in which test_en is low and the mode pins decide.
    task automatic check(string what);
        logic [9:0] seen, wanted;

        #(HALF_PERIOD / 2);
        seen   = {en2, en3, en4, sel1, sel2, sel3, sel4, sel5, sel6, sel7};
        wanted = {mode0, mode1, mode1, 7'b0};
        checks++;
        for (int i = 0; i < 10; i++)
            if ($isunknown(seen[i]))
                x_outputs++;
        if ($isunknown(seen))
            $display("UNKNOWN %s: mode %b%b, outputs %b", what, mode1, mode0, seen);
        else if (seen !== wanted) begin
            failures++;
            $display("FAIL %s: mode %b%b, outputs %b, expected %b",
                     what, mode1, mode0, seen, wanted);
        end
    endtask

    task automatic quiet_pins(int modes);
        sclk = 1'b0;
        sdi  = 1'b0;
        sle  = 1'b0;
        {mode1, mode0} = modes[1:0];
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        {sclk, sdi, sle, mode0, mode1} = 'x;

        // reset low from the start, every other pin unknown
        #1 rst_n = 1'b0;
        #(4 * HALF_PERIOD);

        // clock and strobe toggling, data and mode pins still unknown
        for (int i = 0; i < 8; i++) begin
            #HALF_PERIOD {sclk, sle} = 2'b11;
            #HALF_PERIOD {sclk, sle} = 2'b00;
            #HALF_PERIOD {sclk, sle} = 2'bx0;
            #HALF_PERIOD {sclk, sle} = 2'b0x;
        end

        // held in reset, pins known
        for (int modes = 0; modes < 4; modes++) begin
            quiet_pins(modes);
            check("in reset");
        end

        // released, no clock or strobe since
        #HALF_PERIOD rst_n = 1'b1;
        for (int modes = 0; modes < 4; modes++) begin
            quiet_pins(modes);
            check("after release");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
