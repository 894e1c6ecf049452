// ---------------------------------------------------------------------------
// dalia_model.sv   real-number model of one Dalia channel
// ---------------------------------------------------------------------------
// Voltages are differential, charges are Q(XP) - Q(XN) on the summing
// nodes, and every value is in SI units. The parameters are listed in
// the note Real-number model of the channel, section 2.

`timescale 1ns / 1ps

module dalia_model (
    input  logic clk,
    input  logic range,
    input  real  vin,
    output real  vout
);

    // -----------------------------------------------------------------------
    // Parameters, design values as defaults
    // -----------------------------------------------------------------------
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real KELVIN    = 273.15;
    localparam real PI        = 3.141592653589793;
    localparam real UNIT      = 150e-15;
    localparam int  TERMS     = 5;

    real cs          = 40 * UNIT;   // input pin to X, S_I closed
    real cf          = UNIT;        // feedback capacitor
    real cf2         = 3 * UNIT;    // range capacitor, in the loop at range 10
    real c_couple    = 0.0;         // X to the outputs, outside Cf
    real cx          = 44 * UNIT;   // whole network capacitance of X
    real c_ota       = 0.0;         // OTA input
    real inv_gain [TERMS];          // 1/A against differential output, power series
    real f_unity     = 400e3;       // OTA unity-gain frequency
    real g_x         = 0.0;         // conductance of X to AC ground
    real q_inject    = 0.0;         // left on X by S_R and D_R
    real temperature = 27.0;        // for the default ktc_rms only
    real ktc_rms     = 0.0;         // input-referred kT/C of the held charge
    bit  ktc_given   = 1'b0;

    int  seed        = 1;
    bit  noise_on    = 1'b1;

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------
    task automatic set_parameter(input string path, input string name, input real value);
        if      (name == "cs")          cs          = value;
        else if (name == "cf")          cf          = value;
        else if (name == "cf2")         cf2         = value;
        else if (name == "c_couple")    c_couple    = value;
        else if (name == "cx")          cx          = value;
        else if (name == "c_ota")       c_ota       = value;
        else if (name == "inv_gain_0")  inv_gain[0] = value;
        else if (name == "inv_gain_1")  inv_gain[1] = value;
        else if (name == "inv_gain_2")  inv_gain[2] = value;
        else if (name == "inv_gain_3")  inv_gain[3] = value;
        else if (name == "inv_gain_4")  inv_gain[4] = value;
        else if (name == "f_unity")     f_unity     = value;
        else if (name == "g_x")         g_x         = value;
        else if (name == "q_inject")    q_inject    = value;
        else if (name == "temperature") temperature = value;
        else if (name == "ktc_rms") begin
            ktc_rms   = value;
            ktc_given = 1'b1;
        end
        else
            $fatal(1, "dalia_model: %s: unknown parameter %s", path, name);
    endtask

    task automatic read_parameters(input string path);
        int    file;
        int    fields;
        string line;
        string name;
        string rest;
        real   value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dalia_model: cannot open parameter file %s", path);
        while ($fgets(line, file)) begin
            name = "";
            fields = $sscanf(line, "%s %g %s", name, value, rest);
            if (fields <= 0 || name.len() == 0 || name[0] == "#")
                continue;
            if (fields != 2)
                $fatal(1, "dalia_model: %s: expected 'name value', read: %s", path, line);
            set_parameter(path, name, value);
        end
        $fclose(file);
    endtask

    initial begin
        string path;
        int    flag;

        inv_gain[0] = 1e-6;
        for (int k = 1; k < TERMS; k++)
            inv_gain[k] = 0.0;

        if ($value$plusargs("params=%s", path))
            read_parameters(path);
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("noise=%d", flag))
            noise_on = (flag != 0);

        if (cs <= 0.0 || cf <= 0.0 || cx <= 0.0 || f_unity <= 0.0 || g_x < 0.0)
            $fatal(1, "dalia_model: cs, cf, cx and f_unity must be positive and g_x not negative");
        if (!ktc_given)
            ktc_rms = $sqrt(2.0 * BOLTZMANN * (temperature + KELVIN) * (cx + c_ota)) / cs;
    end

    // -----------------------------------------------------------------------
    // Summing node against output
    // -----------------------------------------------------------------------
    // x(v) is the integral of 1/A from zero output to v, so the secant gain
    // between two outputs of opposite sign is that of the transistor loop.
    function automatic real inverse_gain(input real v);
        return inv_gain[0] + v * (inv_gain[1] + v * (inv_gain[2] + v * (inv_gain[3] + v * inv_gain[4])));
    endfunction

    function automatic real summing_node(input real v);
        return v * (inv_gain[0] + v * (inv_gain[1] / 2 + v * (inv_gain[2] / 3
                    + v * (inv_gain[3] / 4 + v * inv_gain[4] / 5))));
    endfunction

    // Charge conservation on X in the amplify phase: cfb v + ct x(v) = q
    function automatic real settled_output(input real q, input real cfb, input real ct, input real start);
        real v = start;
        real step;
        for (int iteration = 0; iteration < 50; iteration++) begin
            step = (cfb * v + ct * summing_node(v) - q) / (cfb + ct * inverse_gain(v));
            v -= step;
            if ($abs(step) < 1e-15)
                return v;
        end
        $fatal(1, "dalia_model: no settled output for a held charge of %g C", q);
    endfunction

    // -----------------------------------------------------------------------
    // Amplify phase
    // -----------------------------------------------------------------------
    // X starts at q/ct with the output at its reset level and settles with
    // the loop's time constant. The conductance of X takes g_x times the
    // integral of x(t) from the held charge, mostly during settling. The
    // leak moves x_end by a fraction of a percent, so one pass is enough.
    function automatic real amplify(input real q_held, input bit range_high, input real duration);
        real cfb     = cf + c_couple + (range_high ? cf2 : 0.0);
        real ct      = cx + c_ota;
        real tau     = ct / (2.0 * PI * cfb * f_unity);
        real decay   = $exp(-duration / tau);
        real x_start = q_held / ct;
        real v       = settled_output(q_held, cfb, ct, q_held / cfb);
        real x_end   = summing_node(v);
        real leak    = g_x * ((x_start - x_end) * tau * (1.0 - decay) + x_end * duration);

        v = settled_output(q_held - leak, cfb, ct, v);
        return v * (1.0 - decay);
    endfunction

    // -----------------------------------------------------------------------
    // Frame
    // -----------------------------------------------------------------------
    real     q_held;
    logic    range_held;
    realtime sample_time;
    bit      sampled = 1'b0;

    initial vout = 0.0;

    // S_R opens just after the CLK fall, and the range latch closes
    always @(negedge clk) begin
        range_held  = range;
        q_held      = cs * vin + q_inject;
        if (noise_on)
            q_held += cs * ktc_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
        sample_time = $realtime;
        sampled     = 1'b1;
    end

    // the next stage takes the output at the CLK rise
    always @(posedge clk) begin
        if (sampled)
            vout = amplify(q_held, range_held, ($realtime - sample_time) * 1e-9);
        sampled = 1'b0;
    end

endmodule
