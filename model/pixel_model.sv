`timescale 1ns / 1ps

// Seeded Gaussian source and the trigger's trip-point noise. The 1/f part is a sum of first-order
// processes, three a decade around flicker_low to flicker_high, each advanced exactly over the
// time since the last draw, so the sequence stays continuous across resets and frames whatever
// their spacing. The white part is drawn fresh at every trip.
module pixel_noise #(
    parameter int SEED = 1
);
    localparam int POLES_MAX = 64;
    localparam real TWO_PI = 6.283185307179586;

    longint unsigned state;
    real white;
    real pole_rate[POLES_MAX];
    real pole_sigma[POLES_MAX];
    real pole_value[POLES_MAX];
    int poles;
    real last_time;
    bit spare_ready;
    real spare;

    function automatic longint unsigned next_word();
        longint unsigned z;
        state = state + 64'h9E3779B97F4A7C15;
        z = state;
        z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
        z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
        return z ^ (z >> 31);
    endfunction

    // uniform on (0, 1]
    function automatic real uniform();
        longint unsigned word;
        word = next_word() >> 11;
        return (real'(word) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        real angle;
        if (spare_ready) begin
            spare_ready = 0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = TWO_PI * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1;
        return radius * $cos(angle);
    endfunction

    // white: V rms a trip; flicker: V rms between low and high (Hz), 1/f density
    function automatic void configure(real white_rms, real flicker_rms, real low, real high, real now);
        real spacing;
        real density;
        real bottom;
        state = 64'(SEED) * 64'hD1B54A32D192ED03 + 64'h2545F4914F6CDD1D;
        spare_ready = 0;
        white = white_rms;

        // Poles spaced by d in ln(f), each of variance K d, sum to a density of K / f well inside
        // their span. They run half a decade past each end of the band, so that the density holds
        // within a few percent up to its edges, and the tails add to the variance outside it.
        poles = $rtoi(3.0 * $log10(high / low) + 0.999) + 4;
        if (poles > POLES_MAX) $fatal(1, "pixel_noise: flicker band of %0.1f decades is too wide", $log10(high / low));
        spacing = $ln(10.0) / 3.0;
        density = flicker_rms * flicker_rms / $ln(high / low);
        bottom = low / $sqrt(10.0);
        for (int k = 0; k < poles; k++) begin
            pole_rate[k] = TWO_PI * bottom * $exp(spacing * k);
            pole_sigma[k] = $sqrt(density * spacing);
            pole_value[k] = pole_sigma[k] * gaussian();
        end
        last_time = now;
    endfunction

    // flicker part at time now (s), then the white part; either may be switched off
    function automatic real draw(real now, bit use_white, bit use_flicker);
        real step;
        real decay;
        real total;
        step = now - last_time;
        if (step < 0.0) step = 0.0;
        last_time = now;
        total = 0.0;
        for (int k = 0; k < poles; k++) begin
            decay = $exp(-pole_rate[k] * step);
            pole_value[k] = pole_value[k] * decay + pole_sigma[k] * $sqrt(1.0 - decay * decay) * gaussian();
            if (use_flicker) total += pole_value[k];
        end
        if (use_white) total += white * gaussian();
        else void'(gaussian());
        return total;
    endfunction
endmodule


// Real-number model of one self-resetting pixel and its follower. PD is integrated as charge on a
// node of MIM capacitance plus a junction law, and the trigger resets it to the reset level a fixed
// delay after PD crosses its noisy static threshold, where the reset switch holds it for fixed
// times from the trip against the light and against the follower's source. The follower's source
// is a state of its own, which follows PD through the gate capacitance, relaxes by subthreshold
// current when unselected and is pulled up by the column load when selected, and whatever moves
// it apart from PD couples back into PD.
module pixel_model #(
    parameter int SEED = 1          // seed of this pixel's noise sequence
) (
    input  real  photocurrent,      // photocurrent out of PD, A (may change during a run)
    input  real  pd_start,          // PD at time zero, V (read once, at time zero)
    input  logic select,            // row selected (RSEL_N low)
    output logic rst,               // reset pulse as seen on RST: high from the trip until the reset switch lets PD fall
    output real  pd,                // PD, V
    output real  source             // follower source, V (drives the column line while select is high)
);
    localparam real ELECTRON = 1.602176634e-19;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real STEP = 10e-9;           // s, longest integration step
    localparam real RELAX_RATE = 1e3;       // V/s of source relaxation at source_rest
    localparam int NAMES = 23;

    // parameter file
    string names[NAMES] = '{
        "capacitance_fixed", "junction_capacitance", "junction_potential", "junction_grading",
        "leakage", "temperature", "reset_level", "trip_static", "trip_delay", "reset_time",
        "trip_white", "trip_flicker", "flicker_low", "flicker_high", "read_noise_estimate",
        "source_follow", "source_couple", "source_rest", "source_slope", "source_read",
        "source_read_time", "reset_hold", "light_hold"};
    real values[NAMES];
    bit given[NAMES];

    real capacitance_fixed, junction_capacitance, junction_potential, junction_grading;
    real leakage, temperature, reset_level, trip_static, trip_delay, reset_time;
    real trip_white, trip_flicker, flicker_low, flicker_high, read_noise_estimate;
    real source_follow, source_couple, source_rest, source_slope, source_read, source_read_time;
    real reset_hold, light_hold;

    // noise switches
    bit noisy, use_shot, use_ktc, use_white, use_flicker, use_read;
    real step_limit;

    // state
    real state_time;             // time the state belongs to, s
    real charge;            // node charge, C, against Q(0) = 0
    real voltage;
    real src;
    real threshold;         // this ramp's trip point with its noise
    real read_offset;       // read noise held through one select
    bit crossed;            // PD has passed the threshold, the trigger is on its way
    bit resetting;
    real fire_time;         // s
    real release_time;      // s
    real hold_end;          // s, when the reset switch stops taking up the source's moves
    real light_end;         // s, when the reset switch stops supplying the photocurrent
    real reset_start;       // PD when the reset switch closed
    bit ready = 0;
    event select_moved;
    real wake_time;         // s, when the main loop next runs

    pixel_noise #(.SEED(SEED)) noise ();

    function automatic real node_charge(real v);
        real exponent;
        exponent = 1.0 - junction_grading;
        return capacitance_fixed * v + junction_capacitance * junction_potential / exponent
               * ($pow(1.0 + v / junction_potential, exponent) - 1.0);
    endfunction

    function automatic real node_capacitance(real v);
        return capacitance_fixed + junction_capacitance / $pow(1.0 + v / junction_potential, junction_grading);
    endfunction

    function automatic real node_voltage(real q, real guess);
        real v;
        v = guess;
        for (int i = 0; i < 20; i++) begin
            real correction;
            correction = (q - node_charge(v)) / node_capacitance(v);
            v += correction;
            if (correction < 1e-9 && correction > -1e-9) break;
        end
        return v;
    endfunction

    function automatic int index_of(string name);
        for (int k = 0; k < NAMES; k++) if (names[k] == name) return k;
        return -1;
    endfunction

    // whitespace-separated words of a line: the first two and their count
    task automatic split_line(input string line, output string first, output string second, output int count);
        int start;
        byte c;
        count = 0;
        first = "";
        second = "";
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            c = (i < line.len()) ? line[i] : 8'h20;
            if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) begin
                if (start >= 0) begin
                    if (count == 0) first = line.substr(start, i - 1);
                    else if (count == 1) second = line.substr(start, i - 1);
                    count++;
                    start = -1;
                end
            end else if (start < 0) start = i;
        end
    endtask

    function automatic bit numeric(string text);
        bit digit;
        byte c;
        digit = 0;
        for (int i = 0; i < text.len(); i++) begin
            c = text[i];
            if (c >= "0" && c <= "9") digit = 1;
            else if (!(c == "." || c == "e" || c == "E" || c == "+" || c == "-")) return 0;
        end
        return digit;
    endfunction

    task automatic read_parameters();
        string file_name;
        string line;
        string name;
        string text;
        real value;
        int handle;
        int count;
        int number;
        int k;
        if (!$value$plusargs("pixel_params=%s", file_name))
            $fatal(1, "pixel_model: no parameter file, give +pixel_params=FILE");
        handle = $fopen(file_name, "r");
        if (handle == 0) $fatal(1, "pixel_model: cannot open parameter file %s", file_name);
        number = 0;
        while ($fgets(line, handle) != 0) begin
            number++;
            for (int c = 0; c < line.len(); c++)
                if (line[c] == "#") begin
                    line = line.substr(0, c - 1);
                    break;
                end
            split_line(line, name, text, count);
            if (count == 0) continue;
            if (count != 2 || !numeric(text) || $sscanf(text, "%f", value) != 1)
                $fatal(1, "pixel_model: %s line %0d does not read as 'name value': %s", file_name, number, line);
            k = index_of(name);
            if (k < 0) $fatal(1, "pixel_model: %s line %0d: unknown parameter '%s'", file_name, number, name);
            if (given[k]) $fatal(1, "pixel_model: %s line %0d: '%s' given twice", file_name, number, name);
            values[k] = value;
            given[k] = 1;
        end
        $fclose(handle);
        for (k = 0; k < NAMES; k++)
            if (!given[k]) $fatal(1, "pixel_model: %s has no value for '%s'", file_name, names[k]);

        capacitance_fixed = values[0];
        junction_capacitance = values[1];
        junction_potential = values[2];
        junction_grading = values[3];
        leakage = values[4];
        temperature = values[5];
        reset_level = values[6];
        trip_static = values[7];
        trip_delay = values[8];
        reset_time = values[9];
        trip_white = values[10];
        trip_flicker = values[11];
        flicker_low = values[12];
        flicker_high = values[13];
        read_noise_estimate = values[14];
        source_follow = values[15];
        source_couple = values[16];
        source_rest = values[17];
        source_slope = values[18];
        source_read = values[19];
        source_read_time = values[20];
        reset_hold = values[21];
        light_hold = values[22];

        // ranges that would make the equations meaningless
        if (capacitance_fixed <= 0.0 || junction_capacitance < 0.0 || junction_potential <= 0.0
            || junction_grading < 0.0 || junction_grading >= 1.0)
            $fatal(1, "pixel_model: %s: node capacitance parameters out of range", file_name);
        if (reset_level <= trip_static || trip_delay < 0.0 || reset_time <= 0.0 || temperature <= 0.0
            || reset_hold < reset_time || light_hold < reset_time)
            $fatal(1, "pixel_model: %s: reset, trip or temperature parameters out of range", file_name);
        if (flicker_low <= 0.0 || flicker_high <= flicker_low || trip_white < 0.0 || trip_flicker < 0.0
            || read_noise_estimate < 0.0)
            $fatal(1, "pixel_model: %s: noise parameters out of range", file_name);
        if (source_slope <= 0.0 || source_read_time <= 0.0 || source_follow < 0.0 || source_follow > 1.0)
            $fatal(1, "pixel_model: %s: follower parameters out of range", file_name);
    endtask

    function automatic bit listed(string list, string name);
        int start;
        start = 0;
        for (int i = 0; i <= list.len(); i++)
            if (i == list.len() || list[i] == ",") begin
                if (i > start && list.substr(start, i - 1) == name) return 1;
                start = i + 1;
            end
        return 0;
    endfunction

    task automatic read_switches();
        int flag;
        string sources;
        noisy = 1;
        if ($value$plusargs("pixel_noise=%d", flag)) noisy = (flag != 0);
        use_shot = noisy;
        use_ktc = noisy;
        use_white = noisy;
        use_flicker = noisy;
        use_read = noisy;

        // some sources alone, for the noise budget
        if (noisy && $value$plusargs("pixel_noise_sources=%s", sources)) begin
            use_shot = listed(sources, "shot");
            use_ktc = listed(sources, "ktc");
            use_white = listed(sources, "white");
            use_flicker = listed(sources, "flicker");
            use_read = listed(sources, "read");
            if (!(use_shot || use_ktc || use_white || use_flicker || use_read))
                $fatal(1, "pixel_model: +pixel_noise_sources=%s names no noise source", sources);
        end

        // Statistics runs may take longer steps, which the trip interpolation and the closed-form
        // source law allow. Other benches keep the 10 ns of the interface.
        step_limit = STEP;
        if ($value$plusargs("pixel_step=%f", step_limit))
            if (step_limit <= 0.0 || step_limit > 1e-6) $fatal(1, "pixel_model: +pixel_step=%g is outside 0 to 1 us", step_limit);
    endtask

    function automatic void new_threshold();
        threshold = trip_static + noise.draw(state_time, use_white, use_flicker);
    endfunction

    // source change over one step apart from following PD, in closed form
    function automatic real source_change(real step);
        real lag;
        real target;
        real start;
        if (select) begin
            target = voltage + source_read;
            return (target - src) * (1.0 - $exp(-step / source_read_time));
        end

        // The subthreshold law d(lag)/dt = -RELAX_RATE exp((lag - source_rest) / source_slope)
        // integrates to a logarithm, which stays stable at any step.
        // PD's own fall widens the lag during the step, so the law is taken at mid-step.
        lag = src - voltage;
        if (!resetting && state_time >= light_end - 1e-15) lag += 0.5 * (1.0 - source_follow) * (photocurrent + leakage) * step / node_capacitance(voltage);
        start = -(lag - source_rest) / source_slope;
        if (start > 700.0) start = 700.0;
        return source_rest - source_slope * $ln($exp(start) + RELAX_RATE * step / source_slope) - lag;
    endfunction

    // longest step from the present state, and never past the next event
    function automatic real step_allowed();
        real step;
        real fall;
        step = resetting ? STEP : step_limit;

        // short steps near the threshold, so that the trigger delay starts from the crossing
        fall = photocurrent + leakage;
        if (!crossed && !resetting && fall > 0.0
            && (voltage - threshold) * node_capacitance(voltage) < 2.0 * fall * step_limit) begin
            step = STEP;
            if (trip_delay < step) step = (trip_delay > 1e-9) ? trip_delay : 1e-9;
        end

        if (crossed && !resetting && fire_time - state_time < step) step = fire_time - state_time;
        if (resetting && release_time - state_time < step) step = release_time - state_time;
        if (!resetting && state_time < hold_end && hold_end - state_time < step) step = hold_end - state_time;
        if (!resetting && state_time < light_end && light_end - state_time < step) step = light_end - state_time;
        if (step < 0.0) step = 0.0;
        return step;
    endfunction

    // integrate from state_time towards time t (s), stopping at a trip or a release
    function automatic void advance(real t);
        real step;
        real change;
        real previous;
        real fraction;
        while (t - state_time > 1e-15) begin
            step = step_allowed();
            if (step > t - state_time) step = t - state_time;

            change = source_change(step);
            previous = voltage;
            if (resetting) begin
                voltage = reset_level + (reset_start - reset_level) * $exp(-(state_time + step - fire_time) / (0.125 * reset_time));
                charge = node_charge(voltage);
            end else begin
                // RST_N climbs back slowly, so the reset switch still holds PD for a while after
                // the release: it supplies the photocurrent until light_end and takes up whatever
                // the source couples in until hold_end. The steps end at both.
                if (state_time >= light_end - 1e-15) begin
                    charge -= (photocurrent + leakage) * step;
                    if (use_shot && photocurrent > 0.0) charge -= $sqrt(ELECTRON * photocurrent * step) * noise.gaussian();
                end
                if (state_time >= hold_end - 1e-15) charge += source_couple * change;
                voltage = node_voltage(charge, voltage);
            end
            src += change + source_follow * (voltage - previous);
            state_time += step;

            // static threshold crossed inside this step
            if (!crossed && !resetting && voltage <= threshold) begin
                fraction = (previous - threshold) / (previous - voltage);
                crossed = 1;
                fire_time = state_time - step * (1.0 - fraction) + trip_delay;
                if (fire_time < state_time) fire_time = state_time;
            end

            if (crossed && !resetting && state_time >= fire_time - 1e-15) begin
                resetting = 1;
                crossed = 0;
                reset_start = voltage;
                release_time = fire_time + reset_time;
                hold_end = fire_time + reset_hold;
                light_end = fire_time + light_hold;
                rst = 1;
                return;
            end
            if (resetting && state_time >= release_time - 1e-15) begin
                previous = voltage;
                voltage = reset_level;
                if (use_ktc) voltage += $sqrt(BOLTZMANN * temperature / node_capacitance(reset_level)) * noise.gaussian();
                src += source_follow * (voltage - previous);
                charge = node_charge(voltage);
                resetting = 0;
                if (light_end <= release_time) rst = 0;
                new_threshold();
                return;
            end
            if (rst && !resetting && state_time >= light_end - 1e-15) begin
                rst = 0;
                return;
            end
        end
    endfunction

    function automatic void catch_up(real t);
        while (t - state_time > 1e-15) advance(t);
    endfunction

    function automatic void publish();
        pd = voltage;
        source = src + (select ? read_offset : 0.0);
    endfunction

    initial begin
        rst = 0;
        read_parameters();

        // pd_start may be set by another process at time zero
        #0;
        read_switches();
        noise.configure(trip_white, trip_flicker, flicker_low, flicker_high, 0.0);
        state_time = 0.0;
        voltage = pd_start;
        charge = node_charge(voltage);
        src = voltage + source_rest;
        crossed = 0;
        resetting = 0;
        hold_end = 0.0;
        light_end = 0.0;
        read_offset = 0.0;
        new_threshold();
        ready = 1;
        publish();
        forever begin
            wake_time = state_time + step_allowed();
            if (wake_time - $realtime * 1e-9 > 0.5e-12) #((wake_time - $realtime * 1e-9) * 1e9);

            // An event closer than the time precision is taken without waiting.
            catch_up((wake_time > $realtime * 1e-9) ? wake_time : $realtime * 1e-9);
            publish();
        end
    end

    // the state is brought up to the edge so the read starts from the right level
    always @(select) begin
        if (ready) begin
            catch_up($realtime * 1e-9);
            if (select) read_offset = use_read ? read_noise_estimate * noise.gaussian() : 0.0;
            publish();
            -> select_moved;
        end
    end

    // A select edge can move PD near the threshold while the main loop waits for a later time.
    // The steps that the new state needs before that time are taken here.
    always @(select_moved) begin
        real target;
        while (state_time + step_allowed() < wake_time - 0.5e-12) begin
            target = state_time + step_allowed();
            if (target - $realtime * 1e-9 > 0.5e-12) #((target - $realtime * 1e-9) * 1e9);
            catch_up((target > $realtime * 1e-9) ? target : $realtime * 1e-9);
            publish();
        end
    end
endmodule
