// Reset test of vdc_ctrl, compiled with the RTL or with the gate-level netlist
`timescale 1ns / 1ps

module vdc_ctrl_reset_tb;

    // Four controllers, each with its own pins, so that each one starts from flops that
    // have never been set. Icarus leaves every register and UDP unknown at time 0. The pins
    // stay unknown until POWER_UP_NS, while VOUT rises, so the first clear arrives on flops
    // that are still unknown.
    localparam int UNITS = 4;
    localparam real POWER_UP_NS = 100.0;

    logic [UNITS-1:0] tck, tdi, test_en, en;
    wire  [UNITS-1:0] sel, buf_en, sink_en;
    int unknown_outputs = 0;
    int samples = 0;

    for (genvar i = 0; i < UNITS; i++) begin : unit
        vdc_ctrl dut (
            .tck(tck[i]), .tdi(tdi[i]), .test_en(test_en[i]), .en(en[i]),
            .sel(sel[i]), .buf_en(buf_en[i]), .sink_en(sink_en[i])
        );
    end

    // sampling
    task automatic sample(input int i, input string label);
        logic [2:0] outputs;
        outputs = {sink_en[i], buf_en[i], sel[i]};
        samples++;
        for (int b = 0; b < 3; b++) begin
            if ($isunknown(outputs[b])) begin
                unknown_outputs++;
                $display("FAIL unit %0d %s at %0.1f ns: %s is %b", i, label, $realtime,
                         b == 2 ? "SINK_EN" : b == 1 ? "BUF_EN" : "SEL", outputs[b]);
            end
        end
    endtask

    task automatic clock(input int i, input int edges, input logic data, input real period_ns);
        repeat (edges) begin
            #(period_ns / 4) tdi[i] = data;
            #(period_ns / 4) tck[i] = 1'b1;
            #(period_ns / 2) tck[i] = 1'b0;
        end
    endtask

    // power-up with TEST_EN low and EN high, then clocked while cleared
    task automatic power_up_cleared();
        #(POWER_UP_NS / 2);
        if (!$isunknown({sink_en[0], buf_en[0], sel[0]}))
            $fatal(1, "unit 0 outputs are known before power-up, so the test cannot show the clear");
        #(POWER_UP_NS / 2);
        {tck[0], tdi[0], test_en[0], en[0]} = 4'b0001;
        #20 sample(0, "after power-up, TEST_EN low");
        clock(0, 8, 1'b1, 100.0);
        sample(0, "after clocking while cleared");
        clock(0, 4, 1'bx, 100.0);
        sample(0, "after clocking unknown TDI while cleared");
    endtask

    // power-up with EN and TEST_EN low, then EN up
    task automatic power_up_disabled();
        #POWER_UP_NS;
        {tck[1], tdi[1], test_en[1], en[1]} = 4'b0000;
        #20 sample(1, "after power-up, EN and TEST_EN low");
        #1000 en[1] = 1'b1;
        #20 sample(1, "after EN up, TEST_EN low");
    endtask

    // power-up with EN low alone clearing
    task automatic power_up_en_low();
        #POWER_UP_NS;
        {tck[2], tdi[2], test_en[2], en[2]} = 4'b0010;
        #20 sample(2, "after power-up, EN low, TEST_EN high");
        clock(2, 4, 1'b1, 100.0);
        sample(2, "after clocking while EN low");
    endtask

    // Clears after activity. Unknown TDI and an unknown TCK edge spoil the shift register
    // and, in the gate-level netlist, the output register too, before each clear.
    task automatic clears_after_activity();
        #POWER_UP_NS;
        {tck[3], tdi[3], test_en[3], en[3]} = 4'b0001;
        #20 sample(3, "after power-up, TEST_EN low");

        #1000 test_en[3] = 1'b1;
        clock(3, 4, 1'b1, 100.0);
        clock(3, 6, 1'bx, 100.0);
        #25 tck[3] = 1'bx;
        #25 tck[3] = 1'b0;
        $display("# unit 3 before the TEST_EN clear: SINK_EN, BUF_EN, SEL = %b", {sink_en[3], buf_en[3], sel[3]});
        #50 test_en[3] = 1'b0;
        #20 sample(3, "after the TEST_EN clear");

        #1000 test_en[3] = 1'b1;
        clock(3, 4, 1'b1, 1000.0);
        clock(3, 5, 1'bx, 1000.0);
        $display("# unit 3 before the EN clear: SINK_EN, BUF_EN, SEL = %b", {sink_en[3], buf_en[3], sel[3]});
        #100 en[3] = 1'b0;
        #20 sample(3, "after the EN clear, TEST_EN high");
        #1000 en[3] = 1'b1;
        #20 sample(3, "after EN up again, TEST_EN high");

        clock(3, 3, 1'bx, 100.0);
        #25 {test_en[3], en[3]} = 2'b00;
        #20 sample(3, "after EN and TEST_EN low together");
        #100 test_en[3] = 1'bx;
        #20 sample(3, "with EN low and TEST_EN unknown");
    endtask

    initial begin
        fork
            power_up_cleared();
            power_up_disabled();
            power_up_en_low();
            clears_after_activity();
        join
        #100;
        $display("# %0d outputs sampled", 3 * samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
