// ----------------------------------------------------------------------------
// sopla_ctrl_tb.sv  Self-checking testbench of the serial register
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sopla_ctrl_tb;

    localparam real        HALF_PERIOD = 2.5;        // 200 MHz sclk
    localparam logic [3:0] RESET_WORD  = 4'b0100;    // det_en 0, trim 4
    localparam real        WATCHDOG_NS = 100000.0;

    logic       sclk;
    logic       sdi;
    logic       sle;
    logic       rst_n;

    logic       sdo,      sdo_far;
    logic [2:0] trim,     trim_far;
    logic       det_en,   det_en_far;

    int failures        = 0;
    int unknown_outputs = 0;

    // Bench model of the frame
    logic [3:0] expected_hold;
    logic [3:0] expected_far_hold;
    logic [3:0] recent_bits;      // last bits shifted in, newest in bit 0

    // ------------------------------------------------------------------------
    // Registers under test
    // ------------------------------------------------------------------------

    // The second register is fed from sdo, as in a daisy chain.
    sopla_ctrl near (
        .sclk   (sclk),
        .sdi    (sdi),
        .sle    (sle),
        .rst_n  (rst_n),
        .sdo    (sdo),
        .trim   (trim),
        .det_en (det_en)
    );

    sopla_ctrl far (
        .sclk   (sclk),
        .sdi    (sdo),
        .sle    (sle),
        .rst_n  (rst_n),
        .sdo    (sdo_far),
        .trim   (trim_far),
        .det_en (det_en_far)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    function automatic int unknown_bits(input logic [9:0] bits);
        int count = 0;
        for (int i = 0; i < 10; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic count_unknowns(input string where);
        int found;
        found = unknown_bits({sdo, trim, det_en, sdo_far, trim_far, det_en_far});
        if (found > 0)
            $display("unknown: %0d output bits at %s (t = %0t)", found, where, $time);
        unknown_outputs += found;
    endtask

    task automatic expect_bit(input string what, input logic got, input logic wanted);
        if (got !== wanted) begin
            failures++;
            $display("FAIL %s: got %b, expected %b (t = %0t)", what, got, wanted, $time);
        end
    endtask

    task automatic expect_word(input string what, input logic [3:0] got, input logic [3:0] wanted);
        if (got !== wanted) begin
            failures++;
            $display("FAIL %s: got det_en %b trim %0d, expected det_en %b trim %0d (t = %0t)",
                     what, got[3], got[2:0], wanted[3], wanted[2:0], $time);
        end
    endtask

    task automatic expect_outputs(input string where);
        count_unknowns(where);
        expect_word({where, ", near word"}, {det_en, trim}, expected_hold);
        expect_word({where, ", far word"}, {det_en_far, trim_far}, expected_far_hold);
        expect_bit({where, ", sdo"}, sdo, recent_bits[3]);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // One sclk period. Inputs change on the falling edge, half a period
    // ahead of the rising edge that samples them.
    task automatic clock_period(input logic data, input logic latch);
        sdi = data;
        sle = latch;
        #(HALF_PERIOD) sclk = 1'b1;
        #(HALF_PERIOD / 2);
        if (!latch)
            recent_bits = {recent_bits[2:0], data};
        expect_outputs(latch ? "load edge" : "data edge");
        #(HALF_PERIOD / 2) sclk = 1'b0;
    endtask

    task automatic shift_bits(input logic [3:0] word, input int count);
        for (int i = 3; i > 3 - count; i--)
            clock_period(word[i], 1'b0);
    endtask

    task automatic load(input logic [3:0] near_word, input logic [3:0] far_word);
        expected_hold     = near_word;
        expected_far_hold = far_word;
        clock_period(~recent_bits[0], 1'b1);
        sle = 1'b0;
    endtask

    // A single register sees a full frame, and the far one takes the bits
    // that leave the near one.
    task automatic send_word(input logic [3:0] word);
        logic [3:0] leaving;
        leaving = recent_bits;
        shift_bits(word, 4);
        load(word, leaving);
    endtask

    task automatic reset_pulse(input real width);
        rst_n = 1'b0;
        expected_hold     = RESET_WORD;
        expected_far_hold = RESET_WORD;
        recent_bits       = 4'b0000;
        #(0.1) expect_outputs("reset asserted");
        #(width - 0.1) rst_n = 1'b1;
        #(0.1) expect_outputs("reset released");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin : watchdog
        #(WATCHDOG_NS);
        $display("watchdog: the sequence did not finish in %0.0f ns", WATCHDOG_NS);
        $fatal(1);
    end

    initial begin : stimulus
        logic [3:0] kept;

        // Reset with every other input unknown
        sclk  = 1'bx;
        sdi   = 1'bx;
        sle   = 1'bx;
        rst_n = 1'bx;
        #(1.0) rst_n = 1'b0;
        expected_hold     = RESET_WORD;
        expected_far_hold = RESET_WORD;
        recent_bits       = 4'b0000;
        #(1.0) expect_outputs("reset with unknown inputs");
        sclk = 1'b1;
        #(1.0) sclk = 1'bx;
        #(1.0) expect_outputs("sclk toggled in reset");
        sclk = 1'b0;
        sdi  = 1'b0;
        sle  = 1'b0;
        #(1.0) expect_outputs("inputs settled in reset");
        rst_n = 1'b1;
        #(1.0) expect_outputs("reset released");

        // Load edge before any data edge
        load(RESET_WORD, RESET_WORD);

        // Every word, both ways
        for (int word = 0; word < 16; word++)
            send_word(word[3:0]);
        for (int word = 15; word >= 0; word--)
            send_word(word[3:0]);

        // Daisy chain of two words
        send_word(4'b0011);
        shift_bits(4'b1110, 4);
        shift_bits(4'b0101, 4);
        load(4'b0101, 4'b1110);

        // sle raised on the fourth edge and held over the fifth
        send_word(4'b1001);
        kept = 4'b1001;
        shift_bits(4'b0110, 3);
        clock_period(1'b0, 1'b1);
        expect_word("sle on fourth edge", {det_en, trim}, kept);
        clock_period(1'b0, 1'b1);
        expect_word("sle held over fifth edge", {det_en, trim}, kept);
        shift_bits(4'b0110, 1);
        clock_period(1'b0, 1'b1);
        expect_word("load after one data edge", {det_en, trim}, kept);
        send_word(4'b0110);

        // Second load edge in a row
        clock_period(1'b1, 1'b1);
        expect_word("second load edge", {det_en, trim}, 4'b0110);

        // Reset in the middle of a word, away from any sclk edge
        send_word(4'b1011);
        shift_bits(4'b0001, 2);
        #(0.7);
        reset_pulse(1.3);
        load(RESET_WORD, RESET_WORD);
        send_word(4'b1111);

        // Reset between the last data edge and the load edge
        shift_bits(4'b1010, 4);
        #(0.7);
        reset_pulse(1.3);
        load(RESET_WORD, RESET_WORD);
        send_word(4'b0010);

        // Reset while sclk is high
        shift_bits(4'b1100, 3);
        sdi = 1'b1;
        #(HALF_PERIOD) sclk = 1'b1;
        #(0.4);
        reset_pulse(0.8);
        #(HALF_PERIOD - 1.3) sclk = 1'b0;
        send_word(4'b0111);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
