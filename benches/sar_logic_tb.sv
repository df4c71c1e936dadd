// Self-checking bench of sar_logic around the real-number model of the analog top
`timescale 1ns / 1ps

module sar_logic_tb;

    localparam realtime PERIOD = 1000.0;
    localparam real VREF = 1.2;
    localparam real LSB = VREF / 256.0;
    localparam logic [7:0] MID_CODE = 8'd128;
    localparam int SEED = 2718;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic START = 1'b0;
    logic TEST = 1'b0;
    logic [7:0] TCODE = 8'd0;
    logic [5:0] TRIM = 6'd32;
    real vin = 0.0;
    real vin_slope = 0.0;
    wire DEC, SAMPLE, CMPCLK, DONE;
    wire [8:0] BP_N;
    wire [7:0] D;

    sar_logic dut (
        .CLK(CLK), .RST_N(RST_N), .START(START), .TEST(TEST), .TCODE(TCODE), .DEC(DEC),
        .SAMPLE(SAMPLE), .CMPCLK(CMPCLK), .BP_N(BP_N), .D(D), .DONE(DONE)
    );

    sar_afe_model afe (
        .VIN(vin), .VIN_SLOPE(vin_slope), .SAMPLE(SAMPLE), .CMPCLK(CMPCLK), .BP_N(BP_N),
        .TRIM(TRIM), .DEC(DEC)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    int failures = 0;
    int case_failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t: %s", $realtime, message);
    endtask

    // Input at the centre of a code, and the code that an ideal converter gives for an input
    function automatic real centre(input int code);
        return (real'(code) + 0.5) * LSB;
    endfunction

    function automatic int ideal_code(input real level);
        real scaled;
        scaled = $floor(level / LSB);
        if (scaled < 0.0) return 0;
        if (scaled > 255.0) return 255;
        return int'(scaled);
    endfunction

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
    // A hold starts when DONE falls, and TEST at that edge says which kind it is. A conversion is
    // checked for its length, its trial codes and its result, and a test hold for one decision a
    // cycle and an unchanged D.
    int holds_started = 0;
    int conversions = 0;
    int test_holds = 0;
    int hold_edges = 0;
    int decisions = 0;
    int trials[$];
    real held_vin = 0.0;
    logic [7:0] d_at_start;
    logic [7:0] registered_tcode;
    bit in_hold = 1'b0;
    bit test_hold = 1'b0;

    always @(negedge DONE) if (running && RST_N === 1'b1) begin
        holds_started++;
        in_hold = 1'b1;
        test_hold = TEST;
        held_vin = vin;
        hold_edges = 0;
        decisions = 0;
        trials.delete();
        d_at_start = D;
    end

    always @(posedge CLK) if (in_hold) begin
        hold_edges++;
        registered_tcode = TCODE;
    end

    always @(posedge CMPCLK) if (in_hold) begin
        decisions++;
        trials.push_back(int'(BP_N[8:1]));
    end

    // In a test hold, every decision is checked against the model's top plate and threshold.
    // The first one is taken at mid-code, the others at the TCODE of the last rising edge.
    always @(posedge CMPCLK) if (in_hold && test_hold) begin : forced_decision
        logic [7:0] code;
        real top;
        code = hold_edges == 0 ? MID_CODE : registered_tcode;
        #10;
        top = held_vin - (real'(BP_N[8:1]) - real'(MID_CODE)) * LSB;
        if (BP_N[8:1] !== code)
            fail($sformatf("test hold: BP_N = %0d instead of %0d", BP_N[8:1], code));
        if (afe.top > top + 1e-9 || afe.top < top - 1e-9)
            fail($sformatf("test hold: TOP = %0.6f V at code %0d, held input %0.6f V", afe.top,
                           BP_N[8:1], held_vin));
        if (DEC !== (afe.top > afe.threshold()))
            fail($sformatf("test hold: DEC = %b with TOP = %0.6f V and threshold %0.6f V", DEC,
                           afe.top, afe.threshold()));
    end

    // A hold cut short by reset is not checked
    always @(posedge DONE) if (in_hold) begin
        in_hold = 1'b0;
        if (RST_N !== 1'b1)
            ;
        else if (test_hold) begin
            test_holds++;
            if (D !== d_at_start)
                fail($sformatf("D moved from %0d to %0d through a test hold", d_at_start, D));
            if (decisions != hold_edges)
                fail($sformatf("%0d decisions in a test hold of %0d cycles", decisions, hold_edges));
        end else begin
            conversions++;
            check_conversion();
        end
    end

    task automatic check_conversion();
        int expected = ideal_code(held_vin);
        int code = 0;
        int trial;
        if (hold_edges != 8)
            fail($sformatf("conversion took %0d cycles instead of 8", hold_edges));
        if (trials.size() != 8)
            fail($sformatf("%0d decisions instead of 8", trials.size()));
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            trial = code | (1 << bit_index);
            if (7 - bit_index < trials.size() && trials[7 - bit_index] != trial)
                fail($sformatf("decision %0d of %0.6f V tried %0d instead of %0d",
                               8 - bit_index, held_vin, trials[7 - bit_index], trial));
            if (expected >= trial)
                code = trial;
        end
        #1;
        if (D !== 8'(expected))
            fail($sformatf("%0.6f V converted to %0d instead of %0d", held_vin, D, expected));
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
        case_failures = failures;
        $display("CASE %s: begin", name);
    endtask

    task automatic end_case(input string name);
        if (failures == case_failures)
            $display("CASE %s: PASS", name);
        else
            $display("CASE %s: FAIL, %0d failed checks", name, failures - case_failures);
    endtask

    task automatic expect_idle(input string when, input logic [7:0] d_expected);
        if (DONE !== 1'b1 || SAMPLE !== 1'b1 || CMPCLK !== 1'b0 || D !== d_expected ||
            BP_N !== {MID_CODE, 1'b0})
            fail($sformatf("%s: DONE %b SAMPLE %b CMPCLK %b D %0d BP_N %b", when, DONE, SAMPLE,
                           CMPCLK, D, BP_N));
    endtask

    // One conversion with START rising `phase` after a rising edge and high for `width`, which
    // must end before the conversion does. DONE must fall at the third rising edge after START
    // rises and rise at the eleventh.
    task automatic convert(input real level, input realtime phase, input realtime width,
                           output bit timing_ok);
        int conversions_before = conversions;
        timing_ok = 1'b1;
        vin = level;
        after_edge(phase);
        START = 1'b1;
        fork
            begin
                #(width);
                START = 1'b0;
            end
        join_none
        cycles(2);
        #50;
        if (DONE !== 1'b1 || SAMPLE !== 1'b1) timing_ok = 1'b0;
        cycles(1);
        #50;
        if (DONE !== 1'b0 || SAMPLE !== 1'b0) timing_ok = 1'b0;
        cycles(7);
        #50;
        if (DONE !== 1'b0) timing_ok = 1'b0;
        cycles(1);
        #50;
        if (DONE !== 1'b1 || SAMPLE !== 1'b1 || D !== 8'(ideal_code(level))) timing_ok = 1'b0;
        if (conversions != conversions_before + 1) timing_ok = 1'b0;
        if (!timing_ok)
            fail($sformatf("%0.6f V: DONE did not fall at edge 3 and rise at edge 11 with D = %0d",
                           level, ideal_code(level)));
        wait (START === 1'b0);
        cycles(2);
    endtask

    // Cases
    task automatic case_codes();
        bit ok;
        int seed = SEED;
        int timing_failures = 0;
        int conversions_before = conversions;
        real ends [4] = '{0.0, VREF, -0.01, VREF + 0.01};
        real level;
        realtime phase, width;
        begin_case("codes");

        for (int code = 0; code < 256; code++) begin
            convert(centre(code), 200.0, 2.85 * PERIOD, ok);
            if (!ok) timing_failures++;
        end
        $display("  every code centre 0..255, START rising 200 ns after an edge for 2.85 cycles");

        // Anywhere in a code but near its edges, with any START phase and a width of 2 to 7 cycles
        for (int index = 0; index < 200; index++) begin
            level = (real'($unsigned($random(seed)) % 256) + 0.05 +
                     0.9 * real'($unsigned($random(seed)) % 1000) / 1000.0) * LSB;
            phase = 20.0 + real'($unsigned($random(seed)) % 961);
            width = 2.0 * PERIOD + real'($unsigned($random(seed)) % 5001);
            convert(level, phase, width, ok);
            if (!ok) timing_failures++;
        end
        $display("  200 inputs drawn with seed %0d, START phase 20 to 980 ns, width 2 to 7 cycles",
                 SEED);

        foreach (ends[index]) begin
            convert(ends[index], 500.0, 2.5 * PERIOD, ok);
            if (!ok) timing_failures++;
            $display("  %0.3f V converts to %0d", ends[index], D);
        end
        $display("  %0d conversions, %0d with wrong timing or code", conversions - conversions_before,
                 timing_failures);
        end_case("codes");
    endtask

    // Pulse start after a rising edge and pulse width, in ns
    function automatic realtime short_phase(input int index);
        case (index)
            0, 1: return 200.0;
            2: return 5.0;
            3: return 990.0;
            4, 7: return 100.0;
            5, 8: return 700.0;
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
            6: return 1999.0;
            7: return 1000.0;
            default: return 999.0;
        endcase
    endfunction

    // A START shorter than two periods is either lost, with D and DONE untouched, or converts once
    task automatic case_short_start();
        int code = 77;
        int lost = 0;
        int converted = 0;
        int conversions_before, holds_before;
        logic [7:0] d_before;
        begin_case("short_start");
        for (int index = 0; index < 9; index++) begin
            code = (code * 5 + 31) % 256;
            if (8'(code) === D) code = (code + 1) % 256;
            vin = centre(code);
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
                         short_width(index), short_phase(index), code, D);
            end
        end
        $display("  %0d lost, %0d converted", lost, converted);
        if (lost == 0 || converted == 0)
            fail("the short pulses did not reach both outcomes");
        end_case("short_start");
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
        begin_case("start_during_conversion");

        // Pulses that end inside the conversion
        for (int edge_index = 4; edge_index <= 8; edge_index += 2) begin
            conversions_before = conversions;
            vin = centre(40 + edge_index * 17);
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
            vin = centre(200 - index * 33);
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
        end_case("start_during_conversion");
    endtask

    task automatic case_test_during_conversion();
        int conversions_before, test_holds_before;
        begin_case("test_during_conversion");
        TCODE = 8'h5A;

        // TEST rises and falls during a normal conversion, with START released or held
        for (int pattern = 0; pattern < 2; pattern++) begin
            conversions_before = conversions;
            test_holds_before = test_holds;
            vin = centre(pattern == 0 ? 23 : 181);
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
            $display("  TEST toggled during a conversion (START %s): %0d conversion, D = %0d",
                     pattern == 0 ? "released" : "held", conversions - conversions_before, D);
            if (conversions != conversions_before + 1 || test_holds != test_holds_before)
                fail("TEST changed the kind or number of holds");
        end

        // TEST falls during a test hold, which stays a test hold
        test_holds_before = test_holds;
        vin = centre(127);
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
        $display("  TEST released during a test hold: the hold went on with BP_N = TCODE");
        if (test_holds != test_holds_before + 1) fail("the test hold did not end once");
        end_case("test_during_conversion");
    endtask

    task automatic case_start_held();
        int conversions_before = conversions;
        int holds_before = holds_started;
        bit ok;
        begin_case("start_held");
        vin = centre(201);
        after_edge(200.0);
        START = 1'b1;
        cycles(11);
        #50;
        if (DONE !== 1'b1) fail("the conversion did not end at edge 11");
        cycles(20);
        if (DONE !== 1'b1) fail("DONE is not high 20 cycles after the conversion");
        $display("  START held 31 cycles: %0d conversion, D = %0d", conversions - conversions_before,
                 D);
        START = 1'b0;
        cycles(20);
        if (holds_started != holds_before + 1 || conversions != conversions_before + 1)
            fail($sformatf("%0d holds and %0d conversions instead of 1", holds_started - holds_before,
                           conversions - conversions_before));

        // The next START after a low phase converts again
        convert(centre(2), 200.0, 2.85 * PERIOD, ok);
        $display("  next START after the release: %0d conversions in all, D = %0d",
                 conversions - conversions_before, D);
        if (conversions != conversions_before + 2) fail("the START after the release was not taken");
        end_case("start_held");
    endtask

    task automatic case_reset();
        bit ok;
        begin_case("reset");

        // Reset in the middle of a conversion, with CLK running
        vin = centre(99);
        after_edge(200.0);
        START = 1'b1;
        cycles(6);
        #100;
        START = 1'b0;
        #200;
        RST_N = 1'b0;
        #100;
        expect_idle("at reset during a conversion", 8'd0);
        cycles(2);
        #300;
        expect_idle("two cycles into reset", 8'd0);
        RST_N = 1'b1;
        cycles(5);
        #50;
        expect_idle("five cycles after reset", 8'd0);
        $display("  reset during a conversion: DONE = %b, SAMPLE = %b, CMPCLK = %b, D = %0d",
                 DONE, SAMPLE, CMPCLK, D);

        convert(centre(150), 200.0, 2.85 * PERIOD, ok);
        $display("  conversion after reset: D = %0d", D);

        // Reset during a test hold, START and TEST released while it is held
        vin = centre(120);
        TEST = 1'b1;
        TCODE = 8'd140;
        after_edge(200.0);
        START = 1'b1;
        cycles(6);
        #300;
        if (DONE !== 1'b0 || BP_N[8:1] !== TCODE) fail("the test hold did not start");
        RST_N = 1'b0;
        #100;
        expect_idle("at reset during a test hold", 8'd0);
        START = 1'b0;
        TEST = 1'b0;
        cycles(2);
        #300;
        RST_N = 1'b1;
        cycles(5);
        #50;
        expect_idle("five cycles after a reset in a test hold", 8'd0);
        $display("  reset during a test hold: DONE = %b, SAMPLE = %b, BP_N = %b", DONE, SAMPLE, BP_N);

        convert(centre(61), 200.0, 2.85 * PERIOD, ok);
        $display("  conversion after reset: D = %0d", D);
        end_case("reset");
    endtask

    function automatic logic [7:0] forced_code(input int index);
        case (index)
            0: return 8'd0;
            1: return 8'd255;
            2: return 8'd127;
            3: return 8'd128;
            4: return 8'd129;
            5: return 8'd1;
            6: return 8'hAA;
            default: return 8'd64;
        endcase
    endfunction

    // The input sits 0.3 LSB above code 127, so every forced code keeps TOP inside 0 to 1.2 V
    // and DEC is 1 up to code 127.
    task automatic case_test_hold();
        logic [7:0] d_before = D;
        int test_holds_before = test_holds;
        bit ok;
        begin_case("test_hold");
        vin = (127.0 + 0.3) * LSB;
        TEST = 1'b1;
        TCODE = forced_code(0);
        after_edge(200.0);
        START = 1'b1;
        cycles(3);
        #50;
        if (DONE !== 1'b0 || SAMPLE !== 1'b0) fail("the test hold did not begin at edge 3");
        if (BP_N[8:1] !== MID_CODE) fail("BP_N left mid-code at the accepting edge");
        @(negedge CLK);
        #300;
        $display("  accepting cycle: BP_N = %3d, TOP = %0.6f V, DEC = %b", BP_N[8:1], afe.top, DEC);

        for (int index = 0; index < 8; index++) begin
            cycles(1);
            #50;
            if (BP_N[8:1] !== forced_code(index))
                fail($sformatf("BP_N = %0d with TCODE = %0d", BP_N[8:1], forced_code(index)));
            #250;
            TCODE = forced_code(index + 1);
            #10;
            if (BP_N[8:1] !== forced_code(index))
                fail("BP_N followed TCODE between rising edges");
            @(negedge CLK);
            #300;
            if (DEC !== (forced_code(index) <= 8'd127))
                fail($sformatf("DEC = %b at TCODE = %0d", DEC, forced_code(index)));
            $display("  TCODE = %3d: BP_N = %3d, TOP = %0.6f V, DEC = %b", forced_code(index),
                     BP_N[8:1], afe.top, DEC);
        end

        after_edge(200.0);
        START = 1'b0;
        TEST = 1'b0;
        cycles(2);
        #50;
        if (DONE !== 1'b0) fail("the test hold ended before the third edge after START fell");
        cycles(1);
        #50;
        expect_idle("three edges after START fell in a test hold", d_before);
        if (test_holds != test_holds_before + 1) fail("not exactly one test hold");
        $display("  after the test hold: DONE = %b, SAMPLE = %b, BP_N = %b, D = %0d", DONE,
                 SAMPLE, BP_N, D);
        cycles(3);

        convert(centre(31), 200.0, 2.85 * PERIOD, ok);
        $display("  conversion after the test hold: D = %0d", D);
        end_case("test_hold");
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #(3.2 * PERIOD);
        expect_idle("at power-up reset", 8'd0);
        RST_N = 1'b1;
        running = 1'b1;
        cycles(4);
        expect_idle("after power-up reset", 8'd0);

        case_codes();
        case_short_start();
        case_start_during_conversion();
        case_test_during_conversion();
        case_start_held();
        case_reset();
        case_test_hold();

        $display("conversions = %0d", conversions);
        $display("test_holds = %0d", test_holds);
        $display("failures = %0d", failures);
        $finish;
    end

    // A bench that does not reach its end prints no failure count
    initial begin
        #(20.0e6);
        $fatal(1, "watchdog expired at %0t", $realtime);
    end

endmodule
