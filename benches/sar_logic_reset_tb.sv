// Reset of the mapped sar_logic netlist from an unknown state, under every input state
`timescale 1ns / 1ps

module sar_logic_reset_tb;

    localparam realtime PERIOD = 1000.0;
    localparam int MODES = 3;
    localparam int PATTERNS = 4;
    localparam int STATES = MODES * MODES * MODES * MODES * PATTERNS;
    localparam int WIDTH = 20;

    // Every instance starts unknown and gets its own input state. CLK, START, TEST and DEC are
    // each low, high or moving, and TCODE is 0, 255, a checkerboard or counting. The moving
    // inputs change on periods that meet no CLK edge within the run, so no edge races its data.
    logic RST_N = 1'bx;
    logic clock = 1'b0;
    logic toggle = 1'b0;
    logic [7:0] count = 8'd0;
    always #(PERIOD / 2) clock = ~clock;
    always #370 toggle = ~toggle;
    always #170 count = count + 8'd1;

    wire [WIDTH * STATES - 1:0] outputs;

    function automatic logic level(input int mode, input logic moving);
        case (mode)
            0: return 1'b0;
            1: return 1'b1;
            default: return moving;
        endcase
    endfunction

    function automatic logic [7:0] pattern(input int index, input logic [7:0] counting);
        case (index)
            0: return 8'h00;
            1: return 8'hFF;
            2: return 8'h5A;
            default: return counting;
        endcase
    endfunction

    for (genvar s = 0; s < STATES; s++) begin : state
        localparam int CLK_MODE = s % MODES;
        localparam int START_MODE = s / MODES % MODES;
        localparam int TEST_MODE = s / (MODES * MODES) % MODES;
        localparam int DEC_MODE = s / (MODES * MODES * MODES) % MODES;
        localparam int TCODE_PATTERN = s / (MODES * MODES * MODES * MODES);

        wire clk = level(CLK_MODE, clock);
        wire start = level(START_MODE, toggle);
        wire test = level(TEST_MODE, ~toggle);
        wire dec = level(DEC_MODE, count[1]);
        wire [7:0] tcode = pattern(TCODE_PATTERN, count);

        sar_logic dut (
            .CLK(clk), .RST_N(RST_N), .START(start), .TEST(test), .TCODE(tcode), .DEC(dec),
            .SAMPLE(outputs[WIDTH * s + 19]), .CMPCLK(outputs[WIDTH * s + 18]),
            .BP_N(outputs[WIDTH * s + 9 +: 9]), .D(outputs[WIDTH * s + 1 +: 8]),
            .DONE(outputs[WIDTH * s])
        );
    end

    function automatic string mode_name(input int mode);
        case (mode)
            0: return "low";
            1: return "high";
            default: return "moving";
        endcase
    endfunction

    function automatic string pattern_name(input int index);
        case (index)
            0: return "00";
            1: return "FF";
            2: return "5A";
            default: return "counting";
        endcase
    endfunction

    function automatic string state_name(input int s);
        return $sformatf("CLK %s, START %s, TEST %s, DEC %s, TCODE %s", mode_name(s % MODES),
                         mode_name(s / MODES % MODES), mode_name(s / (MODES * MODES) % MODES),
                         mode_name(s / (MODES * MODES * MODES) % MODES),
                         pattern_name(s / (MODES * MODES * MODES * MODES)));
    endfunction

    function automatic string output_name(input int index);
        if (index == 19) return "SAMPLE";
        if (index == 18) return "CMPCLK";
        if (index >= 9) return $sformatf("BP_N[%0d]", index - 9);
        if (index >= 1) return $sformatf("D[%0d]", index - 1);
        return "DONE";
    endfunction

    // Icarus 13 gives $isunknown = 1 for a known bit of a net selected by a variable index
    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    int unknown = 0;

    task automatic check(input string when);
        for (int s = 0; s < STATES; s++)
            for (int index = 0; index < WIDTH; index++)
                if (!known(outputs[WIDTH * s + index])) begin
                    unknown++;
                    if (unknown <= 20)
                        $display("unknown %s = %b %s, with %s", output_name(index),
                                 outputs[WIDTH * s + index], when, state_name(s));
                end
    endtask

    // The run means nothing unless D and DONE, which come from flip-flops, start unknown
    initial begin
        int known_at_start;
        known_at_start = 0;
        #(0.2 * PERIOD);
        for (int s = 0; s < STATES; s++)
            for (int index = 0; index < 9; index++)
                if (known(outputs[WIDTH * s + index])) known_at_start++;
        if (known_at_start != 0)
            $fatal(1, "%0d bits of D and DONE are known before reset", known_at_start);
        #(0.1 * PERIOD);
        RST_N = 1'b0;
        #(3.0 * PERIOD);
        check("while reset is held");
        #(0.45 * PERIOD);
        RST_N = 1'b1;
        #(3.0 * PERIOD);
        check("three cycles after reset");
        $display("states = %0d", STATES);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
