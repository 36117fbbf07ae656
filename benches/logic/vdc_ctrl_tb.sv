// Testbench of vdc_ctrl around the real-number model of the macro, driven as the tester drives it
`timescale 1ns / 1ps

module vdc_ctrl_tb;

    localparam real VDDH_V = 5.0;
    localparam real TRIM_VDDH_V = 4.0;
    localparam real TEMP_C = 27.0;
    localparam real TARGET_V = 1.8;
    localparam real WINDOW_LOW_V = 1.62;
    localparam real WINDOW_HIGH_V = 1.98;
    localparam real RAMP_NS = 10_000.0;
    localparam real TEST_EN_DELAY_NS = 50_000.0;
    localparam real FAST_NS = 100.0;
    localparam real SLOW_NS = 1000.0;
    localparam real TIMEOUT_NS = 2_000_000.0;

    // ATEST must read the node within the specification's 10 mV
    localparam real ATEST_TOLERANCE_V = 10e-3;
    // VREF and VFB must lie further apart than this for a reading to tell them apart
    localparam real READING_SPLIT_V = 0.1;
    // The sink step must be the model's own step for 1 mA more load, within the 0.85 to
    // 1.15 mA that the specification allows the sink, and never more than 20 mV.
    localparam real SINK_LOW_MA = 0.85;
    localparam real SINK_HIGH_MA = 1.15;
    localparam real STEP_MAX_V = 20e-3;
    localparam real SETTLED_V = 1e-6;

    // tester words, sent from bit 3 (the key) down to bit 0
    localparam logic [3:0] READ_VREF = 4'b1010;
    localparam logic [3:0] READ_VFB = 4'b1011;
    localparam logic [3:0] SINK_ALONE = 4'b1100;
    localparam logic [3:0] ALL_OFF = 4'b1000;
    localparam logic [3:0] NO_KEY = 4'b0111;

    real vddh = 0.0;
    real temp_c = TEMP_C;
    real iload = 0.0;
    logic [3:0] trim;
    logic en, test_en, tck, tdi;
    wire sel, buf_en, sink_en;
    real vout, vref, vfb, atest;

    vdc_ctrl controller (
        .tck(tck), .tdi(tdi), .test_en(test_en), .en(en),
        .sel(sel), .buf_en(buf_en), .sink_en(sink_en)
    );

    vdc_model macro (
        .vddh(vddh), .temp_c(temp_c), .iload(iload), .trim(trim), .en(en),
        .sel(sel), .buf_en(buf_en), .sink_en(sink_en),
        .vout(vout), .vref(vref), .vfb(vfb), .atest(atest)
    );

    int checks = 0;
    int failures = 0;
    real enabled_at_ns;
    real vout_idle;
    real load_step_v;

    // checks
    task automatic check(input bit passed, input string label);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %s at %0.1f ns", label, $realtime);
        end
    endtask

    task automatic check_outputs(input logic [2:0] expected, input string label);
        logic [2:0] outputs;
        outputs = {sink_en, buf_en, sel};
        check(outputs === expected,
              $sformatf("%s: SINK_EN, BUF_EN, SEL = %b, expected %b", label, outputs, expected));
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // ATEST and VOUT for the outputs that the controller should hold
    task automatic check_analog(input logic [2:0] expected, input string label);
        real step;
        if (expected[1] && expected[0])
            check(magnitude(atest - vfb) <= ATEST_TOLERANCE_V,
                  $sformatf("%s: ATEST %.4f V against VFB %.4f V", label, atest, vfb));
        else if (expected[1])
            check(magnitude(atest - vref) <= ATEST_TOLERANCE_V,
                  $sformatf("%s: ATEST %.4f V against VREF %.4f V", label, atest, vref));
        else
            check(atest == 0.0, $sformatf("%s: ATEST %.4f V with the buffer off", label, atest));

        step = vout_idle - vout;
        if (expected[2]) begin
            check(step > 0.0 && step < STEP_MAX_V,
                  $sformatf("%s: VOUT step %.3f mV with the sink on", label, step * 1e3));
            check(step >= SINK_LOW_MA * load_step_v && step <= SINK_HIGH_MA * load_step_v,
                  $sformatf("%s: VOUT step %.4f mV against %.4f mV for 1 mA of load",
                            label, step * 1e3, load_step_v * 1e3));
        end else
            check(magnitude(step) < SETTLED_V,
                  $sformatf("%s: VOUT %.6f V with the sink off, %.6f V before", label, vout, vout_idle));
    endtask

    // Outputs may change only on the fourth rising edge of a word. The flags are set
    // on the falling half before the edge, so a change in that time step is allowed.
    bit word_open = 0;
    bit load_edge = 0;
    always @(sel or buf_en or sink_en)
        if (word_open && !load_edge)
            check(0, $sformatf("outputs changed to %b while a word was shifted", {sink_en, buf_en, sel}));

    // one bit, TDI changed halfway through the low half of TCK
    task automatic shift_bit(input logic value, input real period_ns, input bit last);
        #(period_ns / 4);
        tdi = value;
        load_edge = last;
        #(period_ns / 4) tck = 1'b1;
        #(period_ns / 2) tck = 1'b0;
        load_edge = 0;
    endtask

    task automatic send_word(input logic [3:0] word, input real period_ns);
        word_open = 1;
        for (int b = 3; b >= 0; b--) shift_bit(word[b], period_ns, b == 0);
        word_open = 0;
        #(period_ns / 4) tdi = 1'b0;
        #(period_ns * 3 / 4);
    endtask

    task automatic send_and_check(input logic [3:0] word, input real period_ns, input string name);
        string label;
        label = $sformatf("%s (%b) at %0.0f MHz", name, word, 1e3 / period_ns);
        send_word(word, period_ns);
        check_outputs(word[2:0], label);
        check_analog(word[2:0], label);
    endtask

    task automatic raise_test_en();
        if ($realtime - enabled_at_ns < TEST_EN_DELAY_NS)
            $fatal(1, "testbench raised TEST_EN %0.1f ns after EN", $realtime - enabled_at_ns);
        test_en = 1'b1;
        #100;
    endtask

    // rearm after a clear: TEST_EN low, then high again after the wait
    task automatic rearm();
        test_en = 1'b0;
        #TEST_EN_DELAY_NS;
        raise_test_en();
    endtask

    // The tester picks the code nearest 1.8 V at 4.0 V, as in the trim procedure.
    task automatic trim_search();
        real best_error;
        logic [3:0] best_code;
        best_error = 1e9;
        best_code = 4'd0;
        for (int code = 0; code < 16; code++) begin
            trim = code[3:0];
            #100;
            if (magnitude(vout - TARGET_V) < best_error) begin
                best_error = magnitude(vout - TARGET_V);
                best_code = code[3:0];
            end
        end
        trim = best_code;
        #100;
        $display("# trim code %0d, VOUT %.4f V at %.1f V", best_code, vout, vddh);
    endtask

    task automatic power_up();
        // The tester's pins are unknown until it drives them, so the first clear is an edge.
        #10 {tck, tdi, test_en, en} = 4'b0000;
        trim = 4'd0;

        for (int step = 1; step <= 100; step++)
            #(RAMP_NS / 100) vddh = TRIM_VDDH_V * step / 100.0;
        #1000 en = 1'b1;
        enabled_at_ns = $realtime;
        trim_search();
        vddh = VDDH_V;
        #100;

        // VOUT and the model's own VOUT step for 1 mA of load
        vout_idle = vout;
        check(vout >= WINDOW_LOW_V && vout <= WINDOW_HIGH_V, $sformatf("VOUT %.4f V after power-up", vout));
        iload = 1e-3;
        #100 load_step_v = vout_idle - vout;
        iload = 0.0;
        #100;
        $display("# VOUT %.5f V at %.1f V and no load, %.4f mV lower at 1 mA", vout_idle, vddh, load_step_v * 1e3);
        check(magnitude(vref - vfb) > READING_SPLIT_V,
              $sformatf("VREF %.4f V and VFB %.4f V too close to tell apart on ATEST", vref, vfb));

        #(enabled_at_ns + TEST_EN_DELAY_NS - $realtime);
        check_outputs(3'b000, "after power-up, TEST_EN low");
        check_analog(3'b000, "after power-up, TEST_EN low");
        raise_test_en();
        check_outputs(3'b000, "after TEST_EN rises");
    endtask

    // the tester's four words at one TCK rate
    task automatic tester_words(input real period_ns);
        send_and_check(READ_VREF, period_ns, "read VREF");
        send_and_check(READ_VFB, period_ns, "read VFB");
        send_and_check(SINK_ALONE, period_ns, "sink alone");
        send_and_check(ALL_OFF, period_ns, "all off");
    endtask

    // a key-0 word leaves the outputs as they were, and the next word is framed as usual
    task automatic key_zero(input real period_ns);
        send_and_check(READ_VREF, period_ns, "read VREF before a key-0 word");
        send_word(NO_KEY, period_ns);
        check_outputs(READ_VREF[2:0], "key-0 word");
        check_analog(READ_VREF[2:0], "key-0 word");
        send_and_check(READ_VFB, period_ns, "read VFB after a key-0 word");
    endtask

    // TEST_EN dropped after three bits of a word
    task automatic partial_word(input real period_ns);
        send_and_check(SINK_ALONE, period_ns, "sink alone before a partial word");
        word_open = 1;
        for (int b = 3; b >= 1; b--) shift_bit(READ_VFB[b], period_ns, 0);
        word_open = 0;
        #(period_ns / 4) test_en = 1'b0;
        #1;
        check_outputs(3'b000, "at once after TEST_EN drops mid-word");
        check_analog(3'b000, "at once after TEST_EN drops mid-word");

        // Had the three bits survived, this last bit would complete READ_VFB.
        #TEST_EN_DELAY_NS;
        raise_test_en();
        shift_bit(READ_VFB[0], period_ns, 0);
        #period_ns;
        check_outputs(3'b000, "last bit of the dropped word after TEST_EN is back");

        rearm();
        send_and_check(READ_VFB, period_ns, "read VFB after the dropped word");
    endtask

    // EN low for 1 us with TEST_EN high
    task automatic en_cycle(input real period_ns);
        send_and_check(READ_VFB, period_ns, "read VFB before EN is cycled");
        en = 1'b0;
        #1;
        check_outputs(3'b000, "at once after EN falls with TEST_EN high");
        check(atest == 0.0, $sformatf("ATEST %.4f V with EN low", atest));
        #1000 en = 1'b1;
        enabled_at_ns = $realtime;
        #1;
        check_outputs(3'b000, "after EN rises again with TEST_EN high");
        check_analog(3'b000, "after EN rises again with TEST_EN high");

        rearm();
        send_and_check(READ_VREF, period_ns, "read VREF after EN was cycled");
        send_and_check(ALL_OFF, period_ns, "all off after EN was cycled");
    endtask

    initial begin
        power_up();
        tester_words(SLOW_NS);
        tester_words(FAST_NS);
        key_zero(FAST_NS);
        partial_word(FAST_NS);
        en_cycle(FAST_NS);
        key_zero(SLOW_NS);
        partial_word(SLOW_NS);

        $display("# %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #TIMEOUT_NS;
        $fatal(1, "testbench still running at %0.1f ns", $realtime);
    end

endmodule
