// Self-checking testbench of sar_logic, for the RTL and for the mapped netlist
`timescale 1ns / 1ps

module sar_logic_tb;

    localparam realtime PERIOD = 1000.0;
    localparam logic [7:0] MID_CODE = 8'd128;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic START = 1'b0;
    logic TEST = 1'b0;
    logic [7:0] TCODE = 8'd0;
    logic DEC = 1'b0;
    wire SAMPLE, CMPCLK, DONE;
    wire [8:0] BP_N;
    wire [7:0] D;

    sar_logic dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .TEST(TEST), .TCODE(TCODE), .DEC(DEC),
        .SAMPLE(SAMPLE), .CMPCLK(CMPCLK), .BP_N(BP_N), .D(D), .DONE(DONE)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // Comparator model
    // The latch decides on the rising edge of CMPCLK and holds its decision until the next one.
    // DEC = 1 when the input code level + 0.5 lies above the trial code, so a correct search
    // returns level.
    int level = 0;
    always @(posedge CMPCLK) DEC <= #100 (level >= int'(BP_N[8:1]));

    int errors = 0;
    int case_errors = 0;

    task automatic fail(input string message);
        errors++;
        $display("ERROR at %0t: %s", $realtime, message);
    endtask

    // Monitors
    realtime last_rise = 0.0;
    realtime done_rise = 0.0;
    bit running = 1'b0;
    always @(posedge CLK) last_rise = $realtime;

    always @(BP_N) if (running && RST_N === 1'b1) begin
        if ($realtime - last_rise > 20.0)
            fail($sformatf("BP_N changed to %b %0.0f ns after a rising edge", BP_N,
                           $realtime - last_rise));
        if (BP_N[0] !== 1'b0)
            fail("BP_N0 is not 0");
    end

    always @(posedge CMPCLK) if (running && CLK !== 1'b0)
        fail("CMPCLK rose while CLK was high");

    always @(posedge DONE) done_rise = $realtime;

    // D may change only with the rising edge of DONE, which can come a few gate delays later
    always @(D) if (running && RST_N === 1'b1) begin
        #5;
        if (DONE === 1'b1 && $realtime - done_rise > 20.0)
            fail($sformatf("D changed to %0d while DONE was high", D));
    end

    // CMPCLK runs in the low phase of every busy cycle only, and SAMPLE follows DONE
    always @(CLK) if (running) begin
        #50;
        if (CMPCLK !== (CLK === 1'b0 && DONE === 1'b0))
            fail($sformatf("CMPCLK = %b with CLK = %b and DONE = %b", CMPCLK, CLK, DONE));
        if (SAMPLE !== DONE)
            fail($sformatf("SAMPLE = %b but DONE = %b", SAMPLE, DONE));
        if (DONE === 1'b1 && BP_N !== {MID_CODE, 1'b0})
            fail($sformatf("BP_N = %b while idle", BP_N));
    end

    // Scoreboard
    // A hold starts when DONE falls. For a conversion it checks the length, the trial codes and
    // the result; for a test hold it checks that D is kept.
    bit expect_test = 1'b0;
    int holds_started = 0;
    int conversions = 0;
    int test_holds = 0;
    int hold_edges = 0;
    int trials[$];
    logic [7:0] d_at_start;
    bit in_hold = 1'b0;

    always @(negedge DONE) if (running && RST_N === 1'b1) begin
        holds_started++;
        in_hold = 1'b1;
        hold_edges = 0;
        trials.delete();
        d_at_start = D;
    end

    always @(posedge CLK) if (in_hold) hold_edges++;

    always @(posedge CMPCLK) if (in_hold) trials.push_back(int'(BP_N[8:1]));

    // A hold cut short by reset is not checked
    always @(posedge DONE) if (in_hold) begin
        in_hold = 1'b0;
        if (RST_N !== 1'b1)
            ;
        else if (expect_test) begin
            test_holds++;
            if (D !== d_at_start)
                fail($sformatf("D moved from %0d to %0d through a test hold", d_at_start, D));
        end else begin
            conversions++;
            check_conversion();
        end
    end

    task automatic check_conversion();
        int code = 0;
        int trial;
        if (hold_edges != 8)
            fail($sformatf("conversion took %0d cycles instead of 8", hold_edges));
        if (trials.size() != 8)
            fail($sformatf("%0d decisions instead of 8", trials.size()));
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            trial = code | (1 << bit_index);
            if (7 - bit_index < trials.size() && trials[7 - bit_index] != trial)
                fail($sformatf("decision %0d of input %0d tried %0d instead of %0d",
                               8 - bit_index, level, trials[7 - bit_index], trial));
            if (level >= trial)
                code = trial;
        end
        #1;
        if (D !== 8'(level))
            fail($sformatf("input %0d converted to %0d", level, D));
    endtask

    // Stimulus helpers
    task automatic cycles(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // Changes of asynchronous inputs are placed away from the clock edges
    task automatic after_edge(input realtime delay);
        @(posedge CLK);
        #(delay);
    endtask

    task automatic begin_case(input string name);
        case_errors = errors;
        $display("CASE %s: begin", name);
    endtask

    task automatic end_case(input string name);
        if (errors == case_errors)
            $display("CASE %s: PASS", name);
        else
            $display("CASE %s: FAIL with %0d errors", name, errors - case_errors);
    endtask

    // Normal conversion with the reference timing, START rising between edges 0 and 1
    task automatic timed_conversion(input int input_code, output bit timing_ok);
        int conversions_before;
        conversions_before = conversions;
        timing_ok = 1'b1;
        level = input_code;
        after_edge(200.0);
        START = 1'b1;
        cycles(2);
        #50;
        if (DONE !== 1'b1 || SAMPLE !== 1'b1) timing_ok = 1'b0;
        cycles(1);
        #50;
        if (DONE !== 1'b0 || SAMPLE !== 1'b0) timing_ok = 1'b0;
        START = 1'b0;
        cycles(7);
        #50;
        if (DONE !== 1'b0) timing_ok = 1'b0;
        cycles(1);
        #50;
        if (DONE !== 1'b1 || SAMPLE !== 1'b1 || D !== 8'(input_code)) timing_ok = 1'b0;
        if (conversions != conversions_before + 1) timing_ok = 1'b0;
        if (!timing_ok)
            fail($sformatf("input %0d: SAMPLE and DONE did not fall at edge 3 and rise at edge 11",
                           input_code));
        cycles(2);
    endtask

    // Cases
    task automatic case_sweep();
        bit ok;
        int timing_failures = 0;
        begin_case("sweep");
        for (int code = 0; code < 256; code++) begin
            timed_conversion(code, ok);
            if (!ok) timing_failures++;
        end
        $display("  converted every input code 0..255 with START rising between edges 0 and 1");
        $display("  %0d conversions, %0d with wrong timing", conversions, timing_failures);
        end_case("sweep");
    endtask

    // Pulse start after a rising edge and pulse width, in ns
    function automatic realtime short_phase(input int index);
        case (index)
            0, 1: return 200.0;
            2: return 5.0;
            3: return 990.0;
            4: return 100.0;
            5: return 700.0;
            default: return 600.0;
        endcase
    endfunction

    function automatic realtime short_width(input int index);
        case (index)
            0: return 100.0;
            1: return 700.0;
            2: return 990.0;
            3: return 20.0;
            4: return 1500.0;
            5: return 1200.0;
            default: return 1999.0;
        endcase
    endfunction

    task automatic case_short_start();
        int lost = 0;
        int converted = 0;
        int conversions_before, holds_before;
        logic [7:0] d_before;
        begin_case("1_short_start");
        level = 77;
        for (int index = 0; index < 7; index++) begin
            level = (level * 5 + 31) % 256;
            if (8'(level) === D) level = (level + 1) % 256;
            conversions_before = conversions;
            holds_before = holds_started;
            d_before = D;
            after_edge(short_phase(index));
            START = 1'b1;
            #(short_width(index));
            START = 1'b0;
            cycles(16);
            if (holds_started == holds_before) begin
                lost++;
                if (D !== d_before) fail("a lost START changed D");
                if (DONE !== 1'b1) fail("DONE is low after a lost START");
                $display("  START of %0.0f ns from %0.0f ns after an edge: lost, D kept at %0d",
                         short_width(index), short_phase(index), D);
            end else begin
                converted++;
                if (holds_started != holds_before + 1 || conversions != conversions_before + 1)
                    fail($sformatf("%0d holds and %0d conversions from one short START",
                                   holds_started - holds_before, conversions - conversions_before));
                $display("  START of %0.0f ns from %0.0f ns after an edge: converted %0d to %0d",
                         short_width(index), short_phase(index), level, D);
            end
        end
        $display("  %0d lost, %0d converted", lost, converted);
        if (lost == 0 || converted == 0)
            fail("the short pulses did not reach both outcomes");
        end_case("1_short_start");
    endtask

    // Rise of the second START from the rising edge that ends the conversion, in ns
    function automatic realtime late_rise(input int index);
        case (index)
            0: return -2700.0;
            1: return -1700.0;
            2: return -700.0;
            3: return -300.0;
            4: return -100.0;
            default: return 300.0;
        endcase
    endfunction

    task automatic case_start_during_conversion();
        int conversions_before;
        begin_case("2_start_during_conversion");

        // Pulses that end inside the conversion
        for (int edge_index = 4; edge_index <= 8; edge_index += 2) begin
            conversions_before = conversions;
            level = 40 + edge_index * 17;
            after_edge(200.0);
            START = 1'b1;
            cycles(2);
            #100;
            START = 1'b0;
            cycles(edge_index - 3);
            #300;
            START = 1'b1;
            #(1.5 * PERIOD);
            START = 1'b0;
            cycles(20);
            $display("  second START of 1.5 cycles after edge %0d: %0d conversion(s), D = %0d",
                     edge_index, conversions - conversions_before, D);
            if (conversions != conversions_before + 1)
                fail($sformatf("%0d conversions instead of 1", conversions - conversions_before));
        end

        // Pulses that rise late in the conversion and stay high past its end. Only the one that
        // rises after DONE is a new START.
        for (int index = 0; index < 6; index++) begin
            conversions_before = conversions;
            level = 200 - index * 33;
            after_edge(200.0);
            START = 1'b1;
            cycles(3);
            #100;
            START = 1'b0;
            #(8.0 * PERIOD - 100.0 + late_rise(index));
            START = 1'b1;
            cycles(16);
            START = 1'b0;
            cycles(6);
            $display("  second START rising %0.0f ns from DONE and held 16 cycles: %0d conversion(s)",
                     late_rise(index), conversions - conversions_before);
            if (conversions != conversions_before + (late_rise(index) > 0.0 ? 2 : 1))
                fail($sformatf("%0d conversions", conversions - conversions_before));
        end
        end_case("2_start_during_conversion");
    endtask

    task automatic case_test_during_conversion();
        int conversions_before, test_holds_before;
        begin_case("3_test_during_conversion");
        TCODE = 8'h5A;

        // TEST rises and falls during a normal conversion
        for (int pattern = 0; pattern < 2; pattern++) begin
            conversions_before = conversions;
            test_holds_before = test_holds;
            level = pattern == 0 ? 23 : 181;
            TEST = 1'b0;
            after_edge(200.0);
            START = 1'b1;
            cycles(3);
            #100;
            START = pattern == 0 ? 1'b0 : 1'b1;
            #200;
            TEST = 1'b1;
            cycles(3);
            #200;
            TEST = pattern[0];
            cycles(12);
            START = 1'b0;
            TEST = 1'b0;
            cycles(6);
            $display("  TEST toggled during the conversion of %0d (START %s): %0d conversion, D = %0d",
                     level, pattern == 0 ? "released" : "held", conversions - conversions_before, D);
            if (conversions != conversions_before + 1 || test_holds != test_holds_before)
                fail("TEST changed the kind or number of holds");
        end

        // TEST falls during a test hold, which stays a test hold
        test_holds_before = test_holds;
        expect_test = 1'b1;
        TEST = 1'b1;
        after_edge(200.0);
        START = 1'b1;
        cycles(4);
        #200;
        TEST = 1'b0;
        cycles(2);
        #50;
        if (BP_N[8:1] !== TCODE || DONE !== 1'b0)
            fail("the test hold stopped when TEST fell");
        after_edge(200.0);
        START = 1'b0;
        cycles(5);
        expect_test = 1'b0;
        $display("  TEST released during a test hold: the hold went on with BP_N = TCODE");
        if (test_holds != test_holds_before + 1) fail("the test hold did not end once");
        end_case("3_test_during_conversion");
    endtask

    task automatic case_start_held();
        int conversions_before;
        begin_case("4_start_held");
        conversions_before = conversions;
        level = 201;
        after_edge(200.0);
        START = 1'b1;
        cycles(20);
        if (DONE !== 1'b1) fail("DONE is not high 20 cycles after START");
        $display("  START held 20 cycles: %0d conversion, D = %0d", conversions - conversions_before, D);
        START = 1'b0;
        cycles(20);
        if (conversions != conversions_before + 1)
            fail($sformatf("%0d conversions instead of 1", conversions - conversions_before));

        // The next START after a low phase converts again
        level = 2;
        after_edge(200.0);
        START = 1'b1;
        cycles(3);
        START = 1'b0;
        cycles(14);
        $display("  next START after the release: %0d conversions in all, D = %0d",
                 conversions - conversions_before, D);
        if (conversions != conversions_before + 2) fail("the START after the release was not taken");
        end_case("4_start_held");
    endtask

    function automatic logic [7:0] forced_code(input int index);
        case (index)
            0: return 8'd0;
            1: return 8'd255;
            2: return 8'd127;
            3: return 8'd128;
            4: return 8'd1;
            5: return 8'hAA;
            default: return 8'd64;
        endcase
    endfunction

    task automatic case_reset_and_test_mode();
        logic [7:0] d_before;
        int test_holds_before;
        begin_case("5_reset_and_test_mode");

        // Reset in the middle of a conversion
        level = 99;
        after_edge(200.0);
        START = 1'b1;
        cycles(6);
        #100;
        START = 1'b0;
        #200;
        RST_N = 1'b0;
        #100;
        if (DONE !== 1'b1 || SAMPLE !== 1'b1 || CMPCLK !== 1'b0 || D !== 8'd0 ||
            BP_N !== {MID_CODE, 1'b0})
            fail("outputs are not at their reset values");
        cycles(2);
        #300;
        if (CMPCLK !== 1'b0) fail("CMPCLK runs in reset");
        RST_N = 1'b1;
        cycles(5);
        #50;
        if (DONE !== 1'b1 || SAMPLE !== 1'b1 || D !== 8'd0 || BP_N !== {MID_CODE, 1'b0})
            fail("outputs moved after reset");
        $display("  reset during a conversion: DONE = %b, SAMPLE = %b, CMPCLK = %b, D = %0d, BP_N = %b",
                 DONE, SAMPLE, CMPCLK, D, BP_N);

        level = 150;
        after_edge(200.0);
        START = 1'b1;
        cycles(3);
        START = 1'b0;
        cycles(14);
        $display("  conversion after reset: D = %0d", D);

        // Test-mode hold stepping through TCODE
        test_holds_before = test_holds;
        d_before = D;
        expect_test = 1'b1;
        level = 100;
        TEST = 1'b1;
        TCODE = forced_code(0);
        after_edge(200.0);
        START = 1'b1;
        cycles(3);
        #50;
        if (DONE !== 1'b0 || SAMPLE !== 1'b0) fail("the test hold did not begin at edge 3");
        if (BP_N[8:1] !== MID_CODE) fail("BP_N left mid-code at the accepting edge");
        for (int index = 0; index < 7; index++) begin
            TCODE = forced_code(index);
            cycles(1);
            #50;
            if (BP_N[8:1] !== forced_code(index))
                fail($sformatf("BP_N = %0d with TCODE = %0d", BP_N[8:1], forced_code(index)));
            @(negedge CLK);
            #300;
            if (DEC !== (level >= forced_code(index)))
                fail($sformatf("DEC = %b at TCODE = %0d", DEC, forced_code(index)));
            $display("  test hold: TCODE = %3d gives BP_N = %3d and DEC = %b", forced_code(index),
                     BP_N[8:1], DEC);
            #100;
        end
        START = 1'b0;
        TEST = 1'b0;
        cycles(3);
        #50;
        if (DONE !== 1'b1 || SAMPLE !== 1'b1 || BP_N !== {MID_CODE, 1'b0})
            fail("the test hold did not end three edges after START fell");
        if (D !== d_before) fail("D changed through the test hold");
        expect_test = 1'b0;
        if (test_holds != test_holds_before + 1) fail("not exactly one test hold");
        $display("  after the test hold: DONE = %b, SAMPLE = %b, BP_N = %b, D = %0d", DONE,
                 SAMPLE, BP_N, D);
        cycles(3);

        level = 31;
        after_edge(200.0);
        START = 1'b1;
        cycles(3);
        START = 1'b0;
        cycles(14);
        $display("  conversion after the test hold: D = %0d", D);
        end_case("5_reset_and_test_mode");
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #(3.2 * PERIOD);
        if (DONE !== 1'b1 || SAMPLE !== 1'b1 || CMPCLK !== 1'b0 || D !== 8'd0 ||
            BP_N !== {MID_CODE, 1'b0})
            fail($sformatf("reset values: DONE %b SAMPLE %b CMPCLK %b D %b BP_N %b", DONE, SAMPLE,
                           CMPCLK, D, BP_N));
        RST_N = 1'b1;
        running = 1'b1;
        cycles(4);

        case_sweep();
        case_short_start();
        case_start_during_conversion();
        case_test_during_conversion();
        case_start_held();
        case_reset_and_test_mode();

        $display("SUMMARY errors=%0d conversions=%0d test_holds=%0d", errors, conversions,
                 test_holds);
        $finish;
    end

    initial begin
        #(20.0e6);
        $display("ERROR: watchdog expired");
        $display("SUMMARY errors=%0d watchdog", errors + 1);
        $finish;
    end

endmodule
