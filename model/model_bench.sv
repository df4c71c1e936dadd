// Converter model: sar_logic's RTL around the real-number analog top, driven by the model bench
`timescale 1ns / 1ps

module model_bench;

    localparam realtime PERIOD = 1000.0;
    localparam realtime FRAME = 100_000.0;
    localparam real FULL_SCALE = 1.2;
    localparam real LSB = FULL_SCALE / 256.0;

    real vin = 0.0;
    real vin_slope = 0.0;
    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic START = 1'b0;
    logic TEST = 1'b0;
    logic [7:0] TCODE = 8'd0;
    logic [5:0] TRIM = 6'd32;
    wire SAMPLE, CMPCLK, DEC, DONE;
    wire [8:0] BP_N;
    wire [7:0] D;

    sar_logic logic_block (
        .CLK(CLK), .RST_N(RST_N), .START(START), .TEST(TEST), .TCODE(TCODE), .DEC(DEC),
        .SAMPLE(SAMPLE), .CMPCLK(CMPCLK), .BP_N(BP_N), .D(D), .DONE(DONE)
    );

    sar_afe_model afe (
        .VIN(vin), .VIN_SLOPE(vin_slope), .SAMPLE(SAMPLE), .CMPCLK(CMPCLK), .BP_N(BP_N),
        .TRIM(TRIM), .DEC(DEC)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // One conversion started at the next falling CLK edge, result once DONE is back
    task automatic convert(output int code);
        @(negedge CLK);
        START = 1'b1;
        #(3 * PERIOD) START = 1'b0;
        wait (DONE === 1'b0);
        wait (DONE === 1'b1);
        #(PERIOD / 4);
        if ($isunknown(D)) begin
            $display("model bench: D is unknown after a conversion");
            $fatal(1);
        end
        code = D;
    endtask

    task automatic convert_dc(input real level, output int code);
        vin = level;
        vin_slope = 0.0;
        #(8 * PERIOD);
        convert(code);
    endtask

    // Input where the code turns from k - 1 to k, by bisection with the noise off
    task automatic transition(input int k, output real level);
        real low = -0.2;
        real high = FULL_SCALE + 0.2;
        real middle;
        int code;
        while (high - low > LSB / 256.0) begin
            middle = (low + high) / 2.0;
            convert_dc(middle, code);
            if (code >= k)
                high = middle;
            else
                low = middle;
        end
        level = (low + high) / 2.0;
    endtask

    string mode, path;
    int file, code, points, cycles, trim;
    real amplitude, frequency, phase, level, start_time;
    int codes [8] = '{4, 39, 74, 110, 145, 181, 216, 251};

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", path)) begin
            $display("model bench: +mode and +out are needed");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("model bench: cannot write %s", path);
            $fatal(1);
        end

        #(PERIOD / 4) RST_N = 1'b0;
        #(PERIOD / 4) RST_N = 1'b1;
        #(2 * PERIOD);

        // The eight code-centred inputs of the conversion rows, each with the residue of its
        // last decision in LSB. The noise is off, because these codes are compared with
        // transistor conversions, whose ngspice transients carry no device noise.
        if (mode == "codes") begin
            afe.noise_rms = 0.0;
            if ($value$plusargs("trim=%d", trim)) begin
                if (trim < 0 || trim > 63) begin
                    $display("model bench: trim code %0d is outside 0 to 63", trim);
                    $fatal(1);
                end
                TRIM = trim;
            end
            foreach (codes[index]) begin
                convert_dc((codes[index] + 0.5) * LSB, code);
                $fdisplay(file, "%0d %0d %.6f", codes[index], code, afe.residue / LSB);
            end

        // A coherent tone, one conversion every 100 us. The input and its exact slope are set at
        // every CLK edge, and the model's track extrapolates between updates.
        end else if (mode == "sine") begin
            if (!$value$plusargs("points=%d", points) || !$value$plusargs("cycles=%d", cycles)
                || !$value$plusargs("amplitude=%g", amplitude)) begin
                $display("model bench: +points, +cycles and +amplitude are needed");
                $fatal(1);
            end
            frequency = cycles / (points * FRAME * 1e-9);
            start_time = $realtime;
            fork
                forever begin
                    phase = 2.0 * 3.141592653589793 * frequency * ($realtime - start_time) * 1e-9;
                    vin = FULL_SCALE / 2.0 + amplitude * $sin(phase);
                    vin_slope = 2.0 * 3.141592653589793 * frequency * amplitude * $cos(phase);
                    #(PERIOD / 2);
                end
                for (int sample = 0; sample < points; sample++) begin
                    #(start_time + sample * FRAME + PERIOD / 4 - $realtime);
                    convert(code);
                    $fdisplay(file, "%0d", code);
                end
            join_any
            disable fork;

        // the static transfer, noise off
        end else if (mode == "record") begin
            afe.noise_rms = 0.0;
            for (int k = 1; k < 256; k++) begin
                transition(k, level);
                $fdisplay(file, "%0d %.9e", k, level);
            end

        end else begin
            $display("model bench: unknown mode %s", mode);
            $fatal(1);
        end

        $fclose(file);
        $display("model bench: %s done", mode);
        $finish;
    end

endmodule
