// -----------------------------------------------------------------------------
// karto_ctrl_tb.sv    Self-checking bench of the test register
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module karto_ctrl_tb;

    localparam int HALF_PERIOD  = 10;
    localparam int RANDOM_LOADS = 400;
    localparam int SHOWN        = 20;

    logic rst_n;
    logic sclk  = 1'b0;
    logic sdi   = 1'b0;
    logic sle   = 1'b0;
    logic mode0 = 1'b0;
    logic mode1 = 1'b0;
    logic en2, en3, en4;
    logic sel1, sel2, sel3, sel4, sel5, sel6, sel7;

    karto_ctrl dut (.*);

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------

    // Bits shifted since the last reset, oldest first. The register holds the
    // last six of them, and zeros where fewer have come in.
    bit history[$];
    logic [5:0] loaded;

    function automatic logic [5:0] last_word();
        logic [5:0] word = '0;
        for (int i = 0; i < 6; i++)
            if (i < history.size())
                word[i] = history[history.size() - 1 - i];
        return word;
    endfunction

    // expected {en2, en3, en4, sel1 .. sel7}
    function automatic logic [9:0] expected(logic [5:0] word, logic m0, logic m1);
        logic [2:0] enables;
        logic [6:0] selects;
        int unit_code    = word[4:3];
        int channel_code = word[2:0];

        if (!word[5])
            return {m0, m1, m1, 7'b0};

        enables = '0;
        if (unit_code != 0)
            enables[3 - unit_code] = 1'b1;
        selects = '0;
        if (channel_code != 0)
            selects[7 - channel_code] = 1'b1;
        return {enables, selects};
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(string what);
        logic [9:0] seen, wanted;

        #(HALF_PERIOD / 2);
        seen   = {en2, en3, en4, sel1, sel2, sel3, sel4, sel5, sel6, sel7};
        wanted = expected(loaded, mode0, mode1);
        checks++;
        if (seen !== wanted) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %s: word %b, mode %b%b, outputs %b, expected %b",
                         what, loaded, mode1, mode0, seen, wanted);
        end
    endtask

    // -------------------------------------------------------------------------
    // Pin drivers
    // -------------------------------------------------------------------------

    task automatic shift_bit(bit value);
        sdi = value;
        #HALF_PERIOD sclk = 1'b1;
        history.push_back(value);
        #HALF_PERIOD sclk = 1'b0;
    endtask

    task automatic shift_word(logic [5:0] word);
        for (int i = 5; i >= 0; i--)
            shift_bit(word[i]);
    endtask

    task automatic strobe();
        #HALF_PERIOD sle = 1'b1;
        loaded = last_word();
        #HALF_PERIOD sle = 1'b0;
    endtask

    task automatic reset_pulse();
        #HALF_PERIOD rst_n = 1'b0;
        history.delete();
        loaded = '0;
        #HALF_PERIOD rst_n = 1'b1;
    endtask

    task automatic load(logic [5:0] word);
        shift_word(word);
        strobe();
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    int seed = 32'h4b41_5254;

    initial begin
        loaded = '0;
        #1 rst_n = 1'b0;
        #(2 * HALF_PERIOD) rst_n = 1'b1;
        check("after reset");

        // every word in every mode
        for (int modes = 0; modes < 4; modes++) begin
            {mode1, mode0} = modes[1:0];
            for (int word = 0; word < 64; word++) begin
                load(word[5:0]);
                check("directed word");
            end
        end

        // mode pins with test_en low, then ignored with it high
        load(6'b000_000);
        for (int modes = 0; modes < 4; modes++) begin
            {mode1, mode0} = modes[1:0];
            check("mode change, test_en low");
        end
        load(6'b110_011);
        for (int modes = 0; modes < 4; modes++) begin
            {mode1, mode0} = modes[1:0];
            check("mode change, test_en high");
        end

        // load strobe in the middle of a word
        load(6'b101_010);
        for (int bits = 1; bits < 6; bits++) begin
            shift_word(6'b111_101 >> (6 - bits));
            strobe();
            check("strobe during shift");
            shift_word(6'b111_101);
            strobe();
            check("strobe after shift");
        end

        // reset in the middle of a word
        for (int bits = 1; bits < 6; bits++) begin
            load(6'b111_111);
            for (int i = 0; i < bits; i++)
                shift_bit(1'b1);
            reset_pulse();
            check("reset during shift");
            for (int i = bits; i < 6; i++)
                shift_bit(1'b1);
            strobe();
            check("load after reset during shift");
        end

        // fixed-seed random sequence
        for (int count = 0; count < RANDOM_LOADS; count++) begin
            int bits;

            bits = 1 + $unsigned($random(seed)) % 9;
            {mode1, mode0} = $random(seed);
            for (int i = 0; i < bits; i++)
                shift_bit($random(seed));
            if ($unsigned($random(seed)) % 16 == 0) begin
                reset_pulse();
                check("random reset");
                shift_word($random(seed));
            end
            strobe();
            check("random load");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
