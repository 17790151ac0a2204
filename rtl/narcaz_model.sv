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

    // main amplifier in unity gain: error = vos_main + k_main (vcm - vcmr), settling at f_main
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

    // state, in volts from VREF
    real vcn, vcnr, vcm, vcmr, no;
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
                else $fatal(1, "narcaz_model: unknown parameter %0s in %s", name, path);
            end
        end
        $fclose(file);
        if (seen != 30) $fatal(1, "narcaz_model: %s gives %0d values for the 30 parameters", path, seen);
        if (f_main <= 0 || a_null <= 0 || gm_null <= 0 || c_no <= 0 || c_n <= 0 || c_m <= 0 || tau_vcnr <= 0 || tau_vcmr <= 0)
            $fatal(1, "narcaz_model: %s gives a gain, bandwidth, capacitance or time constant that is not positive", path);
        if (!(no_low < 0 && no_high > 0))
            $fatal(1, "narcaz_model: %s gives output limits that do not hold VREF", path);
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

    // one time step
    task automatic advance(input real dt);
        real target, input_v;
        integer index;

        // null amplifier and the node it drives; its inputs see INP - OUT in phase 2 only
        input_v = ph2 ? -error_v : 0.0;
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

        // main amplifier, first order
        target = vos_main + k_main * (vcm - vcmr);
        error_v = target + (error_v - target) * $exp(-2.0 * PI * f_main * dt);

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
    end

    always @(negedge ph2) if (loaded && !pd) begin
        vcm = vcm + step_vcm_ph2;
        vcmr = vcmr + step_vcmr_ph2;
        no = no + step_no_ph2;
    end

    always @(negedge hold) if (loaded && !pd) begin
        vcm = vcm + step_vcm_hold;
        vcmr = vcmr + step_vcmr_hold;
        vcn = vcn + step_vcn_hold;
        vcnr = vcnr + step_vcnr_hold;
    end

endmodule
