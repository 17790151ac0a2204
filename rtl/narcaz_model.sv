`timescale 1ns / 1ps

module narcaz_model (
    input logic ph1,
    input logic ph2,
    input logic clear,
    input logic hold,
    input logic pd
);

    parameter real STEP_NS = 1.0;
    localparam real PI = 3.14159265358979;

    // main amplifier in unity gain: error = vos_main + k_main (vcm - vcmr) + INP, settling at f_main
    real vos_main, k_main, f_main;

    // null amplifier: i(no) = gm_null (vd + vos_null + k_null (vcnr - vcn)) - no gm_null / a_null,
    // with no between no_low and no_high
    real vos_null, k_null, a_null, gm_null, no_low, no_high;

    // node capacitances
    real c_no, c_n, c_m;

    // steps left on each node as its switch opens
    real step_vcn_ph1, step_vcnr_ph1, step_no_ph1;
    real step_vcm_ph2, step_vcmr_ph2, step_no_ph2;
    real step_vcm_hold, step_vcmr_hold;

    // extra step of the null pair where HOLD falls with PH1
    real step_vcn_hold, step_vcnr_hold;

    // each twin approaches its level from VREF with its time constant while its phase is on
    real level_vcnr, tau_vcnr, level_vcmr, tau_vcmr;

    // hold leakage, V/s
    real droop_vcn, droop_vcnr, droop_vcm, droop_vcmr;

    // each PH2 edge leaves a charge on INP, which drains with its own time constant while the
    // main amplifier follows: the area of INP's excursion (V s), its part per volt of OUT - INP
    // as a PH2 rise joins NP to INP (s), and the time constants (s)
    real kick_ph2_rise, kick_ph2_fall, share_ph2, tau_ph2_rise, tau_ph2_fall;

    // as CLEAR falls, null_core takes a charge from OUT with a time constant while its fold node
    // returns from the output limit, and OUT answers as the response run's OUT answers a unit
    // charge (V/C at every response_step)
    real charge_clear, tau_clear, response_step;
    localparam integer RESPONSE_LIMIT = 4096;
    real out_response[0:RESPONSE_LIMIT-1];
    real clear_kick[0:2*RESPONSE_LIMIT-1];
    integer response_count, clear_kick_count;
    real clear_time;
    bit clear_kicking;

    // state, in volts from VREF; OUT and INP from the source
    real vcn, vcnr, vcm, vcmr, no;
    real main_v, inp_rise_v, inp_fall_v;
    real error_v;

    // frame statistics, a frame running from one PH1 rise to the next
    real frame_offset_v, frame_ripple_v;
    real frame_sum, frame_time, frame_low, frame_high;
    integer frames;
    bit framing;

    bit loaded;

    // input noise of the null amplifier, an optional sequence at a fixed interval
    localparam integer NOISE_LIMIT = 1 << 22;
    real noise[0:NOISE_LIMIT-1];
    integer noise_count;
    real noise_step;
    real step_ns;

    // parameter file, one 'name value' pair a line, comment lines starting '# '
    // the name is read into a vector, because Icarus compares string variables wrongly in a case
    task automatic load(input string path);
        integer file, found, seen;
        reg [8*32-1:0] name;
        reg [8*256-1:0] line;
        real value;
        seen = 0;
        response_count = 0;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "narcaz_model: cannot open %s", path);
        while ($fgets(line, file)) begin
            found = $sscanf(line, "%s %f", name, value);
            if (found == -1 || (found >= 1 && name == "#")) begin
                // blank or comment
            end else if (found != 2) begin
                $fatal(1, "narcaz_model: unparsed line in %s: %0s", path, line);
            end else begin
                seen = seen + 1;
                if (name == "vos_main")            vos_main = value;
                else if (name == "k_main")         k_main = value;
                else if (name == "f_main")         f_main = value;
                else if (name == "vos_null")       vos_null = value;
                else if (name == "k_null")         k_null = value;
                else if (name == "a_null")         a_null = value;
                else if (name == "gm_null")        gm_null = value;
                else if (name == "no_low")         no_low = value;
                else if (name == "no_high")        no_high = value;
                else if (name == "c_no")           c_no = value;
                else if (name == "c_n")            c_n = value;
                else if (name == "c_m")            c_m = value;
                else if (name == "step_vcn_ph1")   step_vcn_ph1 = value;
                else if (name == "step_vcnr_ph1")  step_vcnr_ph1 = value;
                else if (name == "step_no_ph1")    step_no_ph1 = value;
                else if (name == "step_vcm_ph2")   step_vcm_ph2 = value;
                else if (name == "step_vcmr_ph2")  step_vcmr_ph2 = value;
                else if (name == "step_no_ph2")    step_no_ph2 = value;
                else if (name == "step_vcm_hold")  step_vcm_hold = value;
                else if (name == "step_vcmr_hold") step_vcmr_hold = value;
                else if (name == "step_vcn_hold")  step_vcn_hold = value;
                else if (name == "step_vcnr_hold") step_vcnr_hold = value;
                else if (name == "level_vcnr")     level_vcnr = value;
                else if (name == "tau_vcnr")       tau_vcnr = value;
                else if (name == "level_vcmr")     level_vcmr = value;
                else if (name == "tau_vcmr")       tau_vcmr = value;
                else if (name == "droop_vcn")      droop_vcn = value;
                else if (name == "droop_vcnr")     droop_vcnr = value;
                else if (name == "droop_vcm")      droop_vcm = value;
                else if (name == "droop_vcmr")     droop_vcmr = value;
                else if (name == "kick_ph2_rise")  kick_ph2_rise = value;
                else if (name == "kick_ph2_fall")  kick_ph2_fall = value;
                else if (name == "tau_ph2_rise")   tau_ph2_rise = value;
                else if (name == "tau_ph2_fall")   tau_ph2_fall = value;
                else if (name == "share_ph2")      share_ph2 = value;
                else if (name == "charge_clear")   charge_clear = value;
                else if (name == "tau_clear")      tau_clear = value;
                else if (name == "response_step")  response_step = value;
                else if (name == "out_response") begin
                    if (response_count == RESPONSE_LIMIT) $fatal(1, "narcaz_model: %s holds more than %0d response values", path, RESPONSE_LIMIT);
                    out_response[response_count] = value;
                    response_count = response_count + 1;
                    seen = seen - 1;
                end
                else $fatal(1, "narcaz_model: unknown parameter %0s in %s", name, path);
            end
        end
        $fclose(file);
        if (seen != 38) $fatal(1, "narcaz_model: %s gives %0d values for the 38 parameters", path, seen);
        if (response_count < 2) $fatal(1, "narcaz_model: %s gives %0d response values", path, response_count);
        if (f_main <= 0 || a_null <= 0 || gm_null <= 0 || c_no <= 0 || c_n <= 0 || c_m <= 0 || tau_vcnr <= 0 || tau_vcmr <= 0 || response_step <= 0)
            $fatal(1, "narcaz_model: %s gives a gain, bandwidth, capacitance, time constant or step that is not positive", path);
        if (tau_ph2_rise < 0 || tau_ph2_fall < 0 || tau_clear < 0)
            $fatal(1, "narcaz_model: %s gives a negative time constant of a kick", path);
        if (!(no_low < 0 && no_high > 0))
            $fatal(1, "narcaz_model: %s gives output limits that do not hold VREF", path);
    endtask

    // OUT's answer to the charge that null_core takes as CLEAR falls, from the response to a unit
    // charge: the release is cut into the charge of each response_step, and each part answered
    task automatic build_clear_kick();
        integer n, k, length;
        real part;
        length = response_count + (tau_clear > 0 ? $rtoi(10.0 * tau_clear / response_step) : 0);
        if (length > 2 * RESPONSE_LIMIT) $fatal(1, "narcaz_model: tau_clear %g s is too long for the response", tau_clear);
        for (n = 0; n < length; n = n + 1) clear_kick[n] = 0.0;
        for (k = 0; k < length; k = k + 1) begin
            if (tau_clear > 0)
                part = charge_clear * ($exp(-k * response_step / tau_clear) - $exp(-(k + 1) * response_step / tau_clear));
            else
                part = k == 0 ? charge_clear : 0.0;
            for (n = k; n < length && n - k < response_count; n = n + 1)
                clear_kick[n] = clear_kick[n] - part * out_response[n - k];
        end
        clear_kick_count = length;
    endtask

    task automatic load_noise(input string path);
        integer file, found;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "narcaz_model: cannot open %s", path);
        found = $fscanf(file, "step %f\n", noise_step);
        if (found != 1 || noise_step <= 0) $fatal(1, "narcaz_model: %s does not start with 'step SECONDS'", path);
        noise_count = 0;
        while (!$feof(file)) begin
            found = $fscanf(file, "%f\n", value);
            if (found != 1) $fatal(1, "narcaz_model: unparsed value after %0d in %s", noise_count, path);
            if (noise_count == NOISE_LIMIT) $fatal(1, "narcaz_model: %s holds more than %0d values", path, NOISE_LIMIT);
            noise[noise_count] = value;
            noise_count = noise_count + 1;
        end
        $fclose(file);
    endtask

    task automatic reset_state();
        vcn = 0.0;
        vcnr = 0.0;
        vcm = 0.0;
        vcmr = 0.0;
        no = 0.0;
        main_v = vos_main;
        inp_rise_v = 0.0;
        inp_fall_v = 0.0;
        clear_kicking = 0;
        error_v = vos_main;
        frame_sum = 0.0;
        frame_time = 0.0;
        frame_low = 0.0;
        frame_high = 0.0;
        frames = 0;
        framing = 0;
    endtask

    function automatic real limited(input real value);
        return value < no_low ? no_low : (value > no_high ? no_high : value);
    endfunction

    function automatic real null_current(input real input_v, input real output_v);
        return gm_null * (input_v + vos_null + k_null * (vcnr - vcn)) - output_v * gm_null / a_null;
    endfunction

    // a first-order lag's step for an input that decays with tau from its value at the step's start
    function automatic real lag_of_decay(input real tau, input real lag, input real dt);
        if (tau == lag) return dt / lag * $exp(-dt / lag);
        return tau / (tau - lag) * ($exp(-dt / tau) - $exp(-dt / lag));
    endfunction

    // a time constant of INP's drain, at least the time step
    function automatic real drain(input real tau);
        return tau > step_ns * 1e-9 ? tau : step_ns * 1e-9;
    endfunction

    // one time step
    task automatic advance(input real dt);
        real target, input_v, lag, position;
        integer index;

        // null amplifier and the node it drives; its inputs see INP - OUT in phase 2 only
        input_v = ph2 ? inp_rise_v + inp_fall_v - error_v : 0.0;
        if (noise_count > 0) begin
            index = $rtoi($realtime * 1e-9 / noise_step);
            if (index >= noise_count) $fatal(1, "narcaz_model: the noise sequence ends at %g s", noise_count * noise_step);
            input_v = input_v + noise[index];
        end
        if (ph1) begin
            vcn = limited(vcn + null_current(input_v, vcn) * dt / (c_n + c_no));
            no = vcn;
        end else if (ph2) begin
            vcm = limited(vcm + null_current(input_v, vcm) * dt / (c_m + c_no));
            no = vcm;
        end else begin
            no = limited(no + null_current(input_v, no) * dt / c_no);
        end

        // held nodes droop, sampled and reset ones follow their source
        if (clear) begin
            vcn = 0.0;
            vcnr = 0.0;
            if (ph1) no = 0.0;
        end else begin
            if (!ph1) vcn = vcn + droop_vcn * dt;
            vcnr = ph1 ? level_vcnr + (vcnr - level_vcnr) * $exp(-dt / tau_vcnr) : vcnr + droop_vcnr * dt;
        end
        if (hold) begin
            vcm = 0.0;
            vcmr = 0.0;
            if (ph2) no = 0.0;
        end else begin
            if (!ph2) vcm = vcm + droop_vcm * dt;
            vcmr = ph2 ? level_vcmr + (vcmr - level_vcmr) * $exp(-dt / tau_vcmr) : vcmr + droop_vcmr * dt;
        end

        // main amplifier, first order, following what the PH2 edges leave on INP as well
        target = vos_main + k_main * (vcm - vcmr);
        lag = 1.0 / (2.0 * PI * f_main);
        main_v = target + (main_v - target) * $exp(-dt / lag)
                 + inp_rise_v * lag_of_decay(drain(tau_ph2_rise), lag, dt)
                 + inp_fall_v * lag_of_decay(drain(tau_ph2_fall), lag, dt);
        inp_rise_v = inp_rise_v * $exp(-dt / drain(tau_ph2_rise));
        inp_fall_v = inp_fall_v * $exp(-dt / drain(tau_ph2_fall));

        // the charge taken from OUT as CLEAR falls
        error_v = main_v;
        if (clear_kicking) begin
            position = ($realtime * 1e-9 - clear_time) / response_step;
            index = $rtoi(position);
            if (index + 1 >= clear_kick_count) clear_kicking = 0;
            else error_v = error_v + clear_kick[index] + (clear_kick[index + 1] - clear_kick[index]) * (position - index);
        end

        frame_sum = frame_sum + error_v * dt;
        frame_time = frame_time + dt;
        if (error_v < frame_low) frame_low = error_v;
        if (error_v > frame_high) frame_high = error_v;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "narcaz_model: no +model_parameters=FILE");
        load(path);
        build_clear_kick();
        noise_count = 0;
        if ($value$plusargs("null_noise=%s", path)) load_noise(path);
        step_ns = STEP_NS;
        if ($value$plusargs("step_ns=%f", step_ns) && step_ns <= 0) $fatal(1, "narcaz_model: step_ns must be positive");
        reset_state();
        loaded = 1;
        forever begin
            #(step_ns);
            if (pd) reset_state();
            else advance(step_ns * 1e-9);
        end
    end

    // switch edges
    always @(posedge ph1) if (loaded && !pd) begin
        vcn = (c_n * vcn + c_no * no) / (c_n + c_no);
        no = vcn;
        if (framing) begin
            frame_offset_v = frame_sum / frame_time;
            frame_ripple_v = frame_high - frame_low;
            frames = frames + 1;
        end
        frame_sum = 0.0;
        frame_time = 0.0;
        frame_low = error_v;
        frame_high = error_v;
        framing = 1;
    end

    always @(negedge ph1) if (loaded && !pd) begin
        vcn = vcn + step_vcn_ph1;
        vcnr = vcnr + step_vcnr_ph1;
        no = no + step_no_ph1;
    end

    always @(posedge ph2) if (loaded && !pd) begin
        vcm = (c_m * vcm + c_no * no) / (c_m + c_no);
        no = vcm;
        inp_rise_v = inp_rise_v + (kick_ph2_rise + share_ph2 * (error_v - inp_rise_v - inp_fall_v)) / drain(tau_ph2_rise);
    end

    always @(negedge ph2) if (loaded && !pd) begin
        vcm = vcm + step_vcm_ph2;
        vcmr = vcmr + step_vcmr_ph2;
        no = no + step_no_ph2;
        inp_fall_v = inp_fall_v + kick_ph2_fall / drain(tau_ph2_fall);
    end

    always @(negedge clear) if (loaded && !pd) begin
        clear_time = $realtime * 1e-9;
        clear_kicking = 1;
    end

    always @(negedge hold) if (loaded && !pd) begin
        vcm = vcm + step_vcm_hold;
        vcmr = vcmr + step_vcmr_hold;
        vcn = vcn + step_vcn_hold;
        vcnr = vcnr + step_vcnr_hold;
    end

endmodule
