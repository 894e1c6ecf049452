// ---------------------------------------------------------------------------
// model_tb.sv   frame-by-frame testbench of the channel model
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    logic clk   = 1'b1;
    logic range = 1'b0;
    real  vin   = 0.0;
    real  vout;

    dalia_model dut (.clk(clk), .range(range), .vin(vin), .vout(vout));

    // 2 kS/s: reset while CLK is high, amplify while it is low
    localparam realtime SETUP   = 100us;
    localparam realtime RESET   = 250us;
    localparam realtime AMPLIFY = 250us;

    initial begin
        string stimulus_path;
        string out_path;
        string line;
        string word;
        string rest;
        int    stimulus;
        int    out;
        int    fields;
        int    level;
        int    frames;
        real   value;

        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "model_tb: no +stimulus=FILE");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_tb: no +out=FILE");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "model_tb: cannot open %s", stimulus_path);
        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "model_tb: cannot write %s", out_path);
        frames = 0;

        // one frame a line: vin, range
        while ($fgets(line, stimulus)) begin
            if ($sscanf(line, "%s", word) <= 0)
                continue;
            fields = $sscanf(line, "%g %d %s", value, level, rest);
            if (fields != 2 || (level != 0 && level != 1))
                $fatal(1, "model_tb: %s: expected 'vin range' with range 0 or 1, read: %s", stimulus_path, line);

            #(SETUP);
            vin   = value;
            range = level[0];
            #(RESET - SETUP);
            clk = 1'b0;
            #(AMPLIFY);
            clk = 1'b1;
            #0;
            $fdisplay(out, "%.9e %0d %.9e", vin, range, vout);
            frames++;
        end

        $fclose(stimulus);
        $fclose(out);
        if (frames == 0)
            $fatal(1, "model_tb: %s holds no frame", stimulus_path);
        $finish;
    end

endmodule
