// ---------------------------------------------------------------------------
// argetta_model.sv  real-number model of the Argetta modulator
// ---------------------------------------------------------------------------
// Not synthesisable. One loop update per rising clk edge. Parameters are read
// from the file named by +model_params=FILE, one "name value" per line.
module argetta_model (
    input  logic       clk,
    input  real        vin,
    input  logic       input_short,
    input  logic       loop_reset,
    input  logic [4:0] trim,
    output logic       dout
);

    // -----------------------------------------------------------------------
    // Constants
    // -----------------------------------------------------------------------
    localparam real VREF      = 0.6;        // differential reference
    localparam real FS        = 256.0e3;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real PI        = 3.14159265358979;

    // flicker generator, poles per decade over FLICKER_LOW to FLICKER_HIGH
    localparam int  FLICKER_PER_DECADE = 3;
    localparam real FLICKER_LOW        = 0.1;
    localparam int  FLICKER_POLES      = 19;    // 0.1 Hz to 215 kHz / 10^(1/3)

    // gain against output swing, one grid of points from zero swing
    localparam int  SWING_POINTS_MAX   = 256;

    // -----------------------------------------------------------------------
    // Parameters from the block runs
    // -----------------------------------------------------------------------
    real cs1_f, ci1_f, cs2_f, cd2_f, ci2_f;
    real a1, b1, a2, b2;            // Cs1/Ci1 for input and reference, Cs2/Ci2, Cd2/Ci2
    real swing_step_v;              // grid of the gain tables
    int  swing1_points, swing2_points;
    real gain1_table [SWING_POINTS_MAX];  // OTA1 DC gain, output over input, at k swing steps
    real gain2_table [SWING_POINTS_MAX];
    real limit1_v, limit2_v;        // largest differential output of each OTA
    real scale1;                    // first integrator's transfer over its nominal
    real offset_v;                  // input-referred offset at code 10000
    real shift_v [5];               // offset change as each code bit goes 0 to 1
    real trim_table_v [32];         // or the offset measured at every code
    bit  trim_measured;
    real offset2_v;                 // OTA2 input offset
    real comparator_offset_v;       // at the comparator input, differential
    real tau1_s, slew1_vps;         // first integrator, phase-2 step
    real kick1;                     // jump against the step at its start, share of the step
    real settle_time_s;             // phase-2 window
    real temperature_k;
    real ota1_white_v;              // input-referred thermal density, V/sqrt(Hz)
    real noise_tau1_s;              // 1/(2 pi fc) of the phase-2 loop, band of the white noise
    real ota1_flicker_v2;           // S(f) = ota1_flicker_v2 / f, V^2/Hz
    int  seed;
    bit  noise_on;

    // -----------------------------------------------------------------------
    // State
    // -----------------------------------------------------------------------
    real x1, x2;                    // integrator outputs, differential
    real flicker_state [FLICKER_POLES];
    real flicker_pole  [FLICKER_POLES];
    real flicker_drive [FLICKER_POLES];
    longint cycle;

    // -----------------------------------------------------------------------
    // Parameter file
    // -----------------------------------------------------------------------
    string path;
    real   found_value;

    // Whether the file gives a parameter. Its value is left in found_value,
    // since Icarus takes only inputs on a function.
    function automatic bit lookup(input string name);
        int    fd, count;
        string key;
        real   value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "argetta_model: cannot open %s", path);
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s %f\n", key, value);
            if (count == 2 && key == name) begin
                $fclose(fd);
                found_value = value;
                return 1;
            end
            if (count != 2 && !$feof(fd)) $fatal(1, "argetta_model: %s: unreadable line", path);
        end
        $fclose(fd);
        found_value = 0.0;
        return 0;
    endfunction

    function automatic real param_value(input string name, input bit required);
        if (!lookup(name) && required)
            $fatal(1, "argetta_model: %s: no parameter %s", path, name);
        return found_value;
    endfunction

    function automatic bit has_param(input string name);
        return lookup(name);
    endfunction

    initial begin
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "argetta_model: +model_params=FILE is required");

        cs1_f = param_value("cs1_f", 1);
        ci1_f = param_value("ci1_f", 1);
        cs2_f = param_value("cs2_f", 1);
        cd2_f = param_value("cd2_f", 1);
        ci2_f = param_value("ci2_f", 1);
        if (cs1_f <= 0 || ci1_f <= 0 || cs2_f <= 0 || cd2_f <= 0 || ci2_f <= 0)
            $fatal(1, "argetta_model: every loop capacitor must be positive");
        a1 = cs1_f / ci1_f;
        b1 = a1;
        a2 = cs2_f / ci2_f;
        b2 = cd2_f / ci2_f;

        swing_step_v  = param_value("swing_step_v", 1);
        swing1_points = int'(param_value("swing1_points", 1));
        swing2_points = int'(param_value("swing2_points", 1));
        if (swing_step_v <= 0 || swing1_points < 2 || swing1_points > SWING_POINTS_MAX
            || swing2_points < 2 || swing2_points > SWING_POINTS_MAX)
            $fatal(1, "argetta_model: swing_step_v must be positive and the swing points 2 to %0d", SWING_POINTS_MAX);
        for (int k = 0; k < swing1_points; k++) begin
            gain1_table[k] = param_value($sformatf("gain1_swing%03d", k), 1);
            if (gain1_table[k] <= 0) $fatal(1, "argetta_model: gains must be positive");
        end
        for (int k = 0; k < swing2_points; k++) begin
            gain2_table[k] = param_value($sformatf("gain2_swing%03d", k), 1);
            if (gain2_table[k] <= 0) $fatal(1, "argetta_model: gains must be positive");
        end
        limit1_v = param_value("limit1_v", 1);
        limit2_v = param_value("limit2_v", 1);
        if (limit1_v <= 0 || limit2_v <= 0)
            $fatal(1, "argetta_model: output limits must be positive");

        scale1              = param_value("scale1", 1);
        // A table of every code's offset, where given, stands for the
        // per-bit shifts, because the shifts do not add exactly.
        trim_measured = has_param("trim00_v");
        if (trim_measured) begin
            for (int code = 0; code < 32; code++)
                trim_table_v[code] = param_value($sformatf("trim%02d_v", code), 1);
        end else begin
            offset_v = param_value("offset_v", 1);
            for (int k = 0; k < 5; k++)
                shift_v[k] = param_value($sformatf("shift%0d_v", k), 1);
        end
        offset2_v           = param_value("offset2_v", 1);
        comparator_offset_v = param_value("comparator_offset_v", 1);
        tau1_s              = param_value("tau1_s", 1);
        slew1_vps           = param_value("slew1_vps", 1);
        kick1               = param_value("kick1", 1);
        settle_time_s       = param_value("settle_time_s", 1);
        if (scale1 <= 0 || tau1_s <= 0 || slew1_vps <= 0 || settle_time_s <= 0 || kick1 < 0)
            $fatal(1, "argetta_model: transfer, tau, slew and settle time must be positive, the kick not negative");

        // noise only where every one of its parameters is given
        noise_on = has_param("temperature_k");
        if (noise_on) begin
            temperature_k   = param_value("temperature_k", 1);
            ota1_white_v    = param_value("ota1_white_v", 1);
            noise_tau1_s    = param_value("noise_tau1_s", 1);
            ota1_flicker_v2 = param_value("ota1_flicker_v2", 1);
            seed            = int'(param_value("seed", 1));
        end

        x1 = param_value("x1_start", 0);
        x2 = param_value("x2_start", 0);
        cycle = 0;
        dout  = 0;

        // AR(1) sections with equal variance per pole give a 1/f density of
        // variance * poles-per-decade / (ln(10) f)
        for (int i = 0; i < FLICKER_POLES; i++) begin
            real corner;
            corner           = FLICKER_LOW * 10.0 ** (real'(i) / FLICKER_PER_DECADE);
            flicker_pole[i]  = $exp(-2.0 * PI * corner / FS);
            flicker_drive[i] = $sqrt(ota1_flicker_v2 * $ln(10.0) / FLICKER_PER_DECADE
                                     * (1.0 - flicker_pole[i] ** 2));
            flicker_state[i] = 0.0;
        end
    end

    // -----------------------------------------------------------------------
    // Helpers
    // -----------------------------------------------------------------------
    function automatic real gaussian();
        int sample;
        sample = $dist_normal(seed, 0, 1000000);
        return real'(sample) * 1.0e-6;
    endfunction

    // offset at the trim code, offset binary around 10000
    function automatic real trim_offset(input logic [4:0] code);
        real value;
        if (trim_measured) return trim_table_v[code];
        value = offset_v;
        for (int k = 0; k < 4; k++)
            if (code[k]) value += shift_v[k];
        if (!code[4]) value -= shift_v[4];
        return value;
    endfunction

    // Output change over phase 2 for a step of size step. Charge through Cs1
    // first kicks the output by kick1 times the step the wrong way, then the
    // OTA slews and settles with one pole from there.
    function automatic real settled(input real step);
        real size, direction, distance, slewing, left;
        size      = (step < 0) ? -step : step;
        direction = (step < 0) ? -1.0 : 1.0;
        distance  = size * (1.0 + kick1);
        if (distance <= slew1_vps * tau1_s) begin
            left = distance * $exp(-settle_time_s / tau1_s);
        end else begin
            slewing = distance / slew1_vps - tau1_s;
            if (slewing >= settle_time_s)
                left = distance - slew1_vps * settle_time_s;
            else
                left = slew1_vps * tau1_s * $exp(-(settle_time_s - slewing) / tau1_s);
        end
        return direction * (size - left);
    endfunction

    // DC gain of OTA1 (stage 1) or OTA2 (stage 2) at an output swing,
    // interpolated in its table and flat past the table's end
    function automatic real ota_gain(input int stage, input real x);
        real position, low, high;
        int  k, points;
        points   = (stage == 1) ? swing1_points : swing2_points;
        position = ((x < 0) ? -x : x) / swing_step_v;
        k = int'($floor(position));
        if (k >= points - 1) k = points - 2;
        low  = (stage == 1) ? gain1_table[k]     : gain2_table[k];
        high = (stage == 1) ? gain1_table[k + 1] : gain2_table[k + 1];
        if (position > points - 1) return high;
        return low + (position - k) * (high - low);
    endfunction

    function automatic real limited(input real x, input real limit);
        if (x > limit) return limit;
        if (x < -limit) return -limit;
        return x;
    endfunction

    function automatic real flicker();
        real total;
        total = 0.0;
        for (int i = 0; i < FLICKER_POLES; i++) begin
            flicker_state[i] = flicker_pole[i] * flicker_state[i] + flicker_drive[i] * gaussian();
            total += flicker_state[i];
        end
        return total;
    endfunction

    // -----------------------------------------------------------------------
    // Loop, one cycle per rising edge
    // -----------------------------------------------------------------------
    // Phase 1: the comparator decides on x2, Cs1 samples the input and Cs2
    // samples x1. Phase 2: both DACs and both integrators take the bit.
    //
    // With the summing node at -x/A(x), charge on it gives
    //   x' (1 + (1 + a)/A(x')) = x (1 + 1/A(x)) + a v
    // for an input branch a v. A(x') is taken at a first estimate of x'.
    real u, bit_value, noise1, noise2, drive1, drive2, target1, target2, x1_sampled;

    function automatic real integrate(input int stage, input real x, input real drive, input real branch);
        real held, next;
        held = x * (1.0 + 1.0 / ota_gain(stage, x));
        next = (held + drive) / (1.0 + (1.0 + branch) / ota_gain(stage, x));
        return (held + drive) / (1.0 + (1.0 + branch) / ota_gain(stage, next));
    endfunction

    always @(posedge clk) begin
        bit_value = (x2 + comparator_offset_v > 0.0) ? 1.0 : -1.0;
        dout     <= (bit_value > 0.0);

        u = input_short ? 0.0 : vin;
        u += trim_offset(trim);

        // noise, referred to each integrator's input
        noise1 = 0.0;
        noise2 = 0.0;
        if (noise_on) begin
            noise1 = gaussian() * $sqrt(4.0 * BOLTZMANN * temperature_k / cs1_f)
                   + gaussian() * ota1_white_v / $sqrt(4.0 * noise_tau1_s)
                   + flicker();
            noise2 = gaussian() * $sqrt(4.0 * BOLTZMANN * temperature_k * (cs2_f + cd2_f)) / ci2_f;
        end

        x1_sampled = x1;
        if (loop_reset) begin
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            drive1  = scale1 * (a1 * (u + noise1) - b1 * bit_value * VREF);
            target1 = integrate(1, x1, drive1, a1);
            x1      = limited(x1 + settled(target1 - x1), limit1_v);
            drive2  = a2 * (x1_sampled + offset2_v) - b2 * bit_value * VREF + noise2;
            target2 = integrate(2, x2, drive2, a2 + b2);
            x2      = limited(target2, limit2_v);
        end
        cycle++;
    end

endmodule
