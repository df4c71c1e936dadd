// SAR logic of the 8-bit converter.
//
// A START edge, synchronised into the CLK domain, makes the converter hold the input and run a
// non-redundant successive-approximation search, one decision per cycle, in a nine-bit register of
// eight trial bits over a guard bit that is set as the search passes the LSB. The result goes to D
// as DONE rises and the DAC returns to mid-code. With TEST high at the accepting edge the input is
// held instead while START stays high, and TCODE drives the DAC so that a tester can read DEC.

module sar_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       START,
    input  logic       TEST,
    input  logic [7:0] TCODE,
    input  logic       DEC,
    output logic       SAMPLE,
    output logic       CMPCLK,
    output logic [8:0] BP_N,
    output logic [7:0] D,
    output logic       DONE
);

    localparam logic [7:0] MID_CODE = 8'b1000_0000;

    logic start_meta, start_sync;
    logic was_idle, armed;
    logic [7:0] trial;
    logic guard;
    logic test_mode;

    logic idle, accept, searching, forcing;
    logic [8:0] upper;
    logic [7:0] lower_set;
    logic [7:0] step;
    logic [7:0] next_trial;

    // State decode
    // guard is low only while a search runs, and test_mode marks a test hold.
    assign idle = guard & ~test_mode;
    assign accept = idle & armed & start_sync;
    assign searching = ~guard & ~trial[0];
    assign forcing = test_mode & start_sync;

    // Non-redundant step
    // The marker is the lowest set trial bit. It takes the decision, the bit below it is set, and
    // every bit above it keeps its value.
    always_comb begin
        upper = {1'b0, trial};
        lower_set[0] = 1'b0;
        for (int k = 1; k < 8; k++)
            lower_set[k] = lower_set[k-1] | trial[k-1];

        for (int k = 0; k < 8; k++) begin
            if (lower_set[k])
                step[k] = trial[k];
            else if (trial[k])
                step[k] = DEC;
            else
                step[k] = upper[k+1];
        end
    end

    // Next DAC code
    // The DAC rests at mid-code, so every hold is taken with the bottom plates at the first trial.
    // forcing and searching never coincide, which lets the code be a plain AND-OR.
    assign next_trial = ({8{forcing}} & TCODE)
                      | ({8{searching}} & step)
                      | ({8{~(forcing | searching)}} & MID_CODE);

    // Registers
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            was_idle <= 1'b1;
            armed <= 1'b0;
            trial <= MID_CODE;
            guard <= 1'b1;
            test_mode <= 1'b0;
            D <= 8'd0;
        end else begin
            start_meta <= START;
            start_sync <= start_meta;

            // A START is armed only by a low sample taken after the converter went idle, so a START
            // that rose before DONE did cannot start another conversion.
            was_idle <= idle;
            armed <= was_idle & ~start_sync;

            trial <= next_trial;

            // The guard takes the shift from the LSB, so the last decision sets it.
            guard <= accept ? TEST : (guard | trial[0]);
            test_mode <= accept ? TEST : (test_mode & start_sync);

            if (!guard && trial[0])
                D <= {trial[7:1], DEC};
        end
    end

    // Outputs
    // CMPCLK gates the low phase of CLK. idle changes only after a rising edge, when CLK already
    // holds the gate low, so the gated clock cannot glitch.
    assign CMPCLK = ~(CLK | idle);
    assign SAMPLE = idle;
    assign DONE = idle;
    assign BP_N = {trial, 1'b0};

endmodule
