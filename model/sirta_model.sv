`timescale 1ns / 1ps

module sirta_model (
    input  logic clk,
    input  logic drvd,
    input  logic refd,
    input  logic p1d,
    input  logic p2d,
    input  logic cmpckd,
    input  logic rstd,
    output logic bit_out
);

    localparam real CLOCK_PERIOD = 125e-9;
    localparam real STEP = CLOCK_PERIOD / 2;
    localparam int PHASES = 32;
    localparam int HARMONICS = 16;
    localparam real PI = 3.14159265358979323846;
    localparam real DRIVE_HZ = 1.0 / (PHASES * STEP);
    localparam int FLICKER_POLES = 6;

    // parameter file
    localparam int VDD = 0;
    localparam int CINT = 1;
    localparam int RETIME_DELAY = 2;
    localparam int DRIVE_DELAY = 3;
    localparam int CHOPPER_DELAY = 4;
    localparam int GBW = 5;
    localparam int A1 = 6;
    localparam int A2 = 7;
    localparam int VOS_REF = 8;
    localparam int SWING_POS = 9;
    localparam int SWING_NEG = 10;
    localparam int FOLLOWER_GAIN = 11;
    localparam int CS_CI = 12;
    localparam int CFF_CI = 13;
    localparam int OTA_GAIN = 14;
    localparam int COMP_OFFSET = 15;
    localparam int NOISE_IN = 16;
    localparam int NOISE_VM = 17;
    localparam int NOISE_VM_CORNER = 18;
    localparam int BRIDGE = 19;
    localparam int NAMES = BRIDGE + 4 * HARMONICS;

    string names [NAMES];
    real   values [NAMES];
    bit    seen [NAMES];
    string words [$];

    // half-period charges after DRV's rising edge, split where REF switches
    real drive_early [PHASES];
    real drive_late [PHASES];
    // half-period charges per volt in step with REF, after REF's rising edge
    real ref_response [PHASES];

    real ref_delay;
    real cint;
    real vos_ref;
    real feedback_gain;
    real swing_pos;
    real swing_neg;
    real follower_gain;
    real cs_ci;
    real cff_ci;
    real idle_gain;
    real transfer_gain;
    real comp_offset;
    real noise_in_charge;
    real noise_vm_step;
    real flicker_pole [FLICKER_POLES];
    real flicker_drive [FLICKER_POLES];
    real flicker_state [FLICKER_POLES];
    int  flicker_count;

    logic drv = 1'b0;
    logic refck = 1'b0;
    logic ref_before = 1'b0;
    logic p1 = 1'b0;
    logic p2 = 1'b0;
    logic cmpck = 1'b0;
    logic rst = 1'b1;
    int   drive_phase = 0;
    int   ref_phase = 0;
    real  int1 = 0.0;
    real  int2_charge = 0.0;
    real  sample = 0.0;
    real  vm = 0.0;

    longint unsigned random_state;
    logic spare_ready;
    real  spare;

    initial begin
        string path;
        longint seed;
        bit_out = 1'b0;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "sirta_model: no parameter file, give +params=FILE");
        read_parameters(path);
        build_tables();
        seed = 1;
        void'($value$plusargs("seed=%d", seed));
        reseed(seed);
    end

    function automatic void name_parameters();
        names[VDD] = "vdd_v";
        names[CINT] = "cint_f";
        names[RETIME_DELAY] = "retime_delay_s";
        names[DRIVE_DELAY] = "drive_delay_s";
        names[CHOPPER_DELAY] = "chopper_delay_s";
        names[GBW] = "opamp_gbw_hz";
        names[A1] = "opamp_a1";
        names[A2] = "opamp_a2";
        names[VOS_REF] = "opamp_vos_ref_v";
        names[SWING_POS] = "opamp_swing_pos_v";
        names[SWING_NEG] = "opamp_swing_neg_v";
        names[FOLLOWER_GAIN] = "follower_gain";
        names[CS_CI] = "int2_cs_ci";
        names[CFF_CI] = "int2_cff_ci";
        names[OTA_GAIN] = "ota_gain";
        names[COMP_OFFSET] = "comp_offset_v";
        names[NOISE_IN] = "noise_in_a_rthz";
        names[NOISE_VM] = "noise_vm_v_rthz";
        names[NOISE_VM_CORNER] = "noise_vm_corner_hz";
        for (int k = 0; k < HARMONICS; k++) begin
            names[BRIDGE + 4 * k] = $sformatf("bridge_y%0d_re", 2 * k + 1);
            names[BRIDGE + 4 * k + 1] = $sformatf("bridge_y%0d_im", 2 * k + 1);
            names[BRIDGE + 4 * k + 2] = $sformatf("bridge_yout%0d_re", 2 * k + 1);
            names[BRIDGE + 4 * k + 3] = $sformatf("bridge_yout%0d_im", 2 * k + 1);
        end
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    // a plain decimal number with an optional exponent, so that garbage after a number is caught
    function automatic bit is_number(string text);
        int position;
        int digits;
        position = 0;
        digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".")
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    // words of a line before any comment
    function automatic void split_words(string line);
        int start;
        byte character;
        words.delete();
        start = -1;
        for (int position = 0; position <= line.len(); position++) begin
            character = position < line.len() ? line[position] : " ";
            if (character == "#")
                character = " ";
            if (character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
                if (start >= 0)
                    words.push_back(line.substr(start, position - 1));
                start = -1;
            end else if (start < 0) begin
                start = position;
            end
            if (position < line.len() && line[position] == "#")
                break;
        end
    endfunction

    function automatic void read_parameters(string path);
        int file;
        int line_number;
        int found;
        string line;
        real value;

        name_parameters();
        foreach (seen[index])
            seen[index] = 1'b0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sirta_model: cannot open the parameter file %s", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            split_words(line);
            if (words.size() == 0)
                continue;
            if (words.size() != 2)
                $fatal(1, "sirta_model: %s line %0d is not a name and a value", path, line_number);
            if (!is_number(words[1]))
                $fatal(1, "sirta_model: %s line %0d, %s has no number: %s", path, line_number, words[0], words[1]);
            void'($sscanf(words[1], "%f", value));

            found = -1;
            for (int index = 0; index < NAMES; index++)
                if (names[index] == words[0])
                    found = index;
            if (found < 0)
                $fatal(1, "sirta_model: %s line %0d, unknown parameter %s", path, line_number, words[0]);
            if (seen[found])
                $fatal(1, "sirta_model: %s line %0d, %s given twice", path, line_number, words[0]);
            seen[found] = 1'b1;
            values[found] = value;
        end
        $fclose(file);

        for (int index = 0; index < NAMES; index++)
            if (!seen[index])
                $fatal(1, "sirta_model: %s gives no %s", path, names[index]);
    endfunction

    // charge over [start, start + width] of Re{current e^(j w t)}
    function automatic real phasor_charge(real current_re, real current_im, real w, real start, real width);
        real rise_re;
        real rise_im;
        rise_re = $sin(w * (start + width)) - $sin(w * start);
        rise_im = $cos(w * start) - $cos(w * (start + width));
        return (current_re * rise_re - current_im * rise_im) / w;
    endfunction

    function automatic void build_tables();
        real shift;
        real input_resistance;
        real gain;

        cint = values[CINT];
        ref_delay = values[RETIME_DELAY] + values[CHOPPER_DELAY];
        shift = values[RETIME_DELAY] + values[DRIVE_DELAY];
        if (ref_delay < 0.0 || ref_delay >= STEP || values[GBW] <= 0.0 || cint <= 0.0)
            $fatal(1, "sirta_model: REF delay %g s, GBW %g Hz or C_int %g F out of range",
                   ref_delay, values[GBW], cint);
        input_resistance = 1.0 / (2.0 * PI * values[GBW] * cint);

        for (int phase = 0; phase < PHASES; phase++) begin
            drive_early[phase] = 0.0;
            drive_late[phase] = 0.0;
            ref_response[phase] = 0.0;
        end

        // square waves of amplitude vdd (drive) and 1 (REF) as odd harmonics 4/(n pi) sin(n w t)
        for (int k = 0; k < HARMONICS; k++) begin
            int n;
            real w;
            real amplitude;
            real y_re;
            real y_im;
            real load_re;
            real load_im;
            real load;
            real loaded_re;
            real loaded_im;
            real out_re;
            real out_im;
            n = 2 * k + 1;
            w = 2.0 * PI * n * DRIVE_HZ;
            amplitude = 4.0 / (n * PI);
            y_re = values[BRIDGE + 4 * k];
            y_im = values[BRIDGE + 4 * k + 1];
            out_re = values[BRIDGE + 4 * k + 2];
            out_im = values[BRIDGE + 4 * k + 3];

            // the virtual ground's input resistance loads the bridge output
            load_re = 1.0 + input_resistance * out_re;
            load_im = input_resistance * out_im;
            load = load_re * load_re + load_im * load_im;
            loaded_re = (y_re * load_re + y_im * load_im) / load;
            loaded_im = (y_im * load_re - y_re * load_im) / load;

            // current phasor is admittance times -j amplitude
            for (int phase = 0; phase < PHASES; phase++) begin
                real start;
                start = phase * STEP - shift;
                drive_early[phase] += phasor_charge(values[VDD] * amplitude * loaded_im, -values[VDD] * amplitude * loaded_re,
                                                    w, start, ref_delay);
                drive_late[phase] += phasor_charge(values[VDD] * amplitude * loaded_im, -values[VDD] * amplitude * loaded_re,
                                                   w, start + ref_delay, STEP - ref_delay);
                ref_response[phase] += phasor_charge(-amplitude * out_im, amplitude * out_re, w, phase * STEP, STEP);
            end
        end

        vos_ref = values[VOS_REF];
        feedback_gain = values[A1] * values[A2];
        swing_pos = values[SWING_POS];
        swing_neg = values[SWING_NEG];
        follower_gain = values[FOLLOWER_GAIN];
        cs_ci = values[CS_CI];
        cff_ci = values[CFF_CI];
        gain = values[OTA_GAIN];
        if (feedback_gain <= 0.0 || gain <= 0.0 || swing_pos <= 0.0 || swing_neg <= 0.0)
            $fatal(1, "sirta_model: op-amp gain, OTA gain and swing must be positive");
        idle_gain = 1.0 + (1.0 + cff_ci) / gain;
        transfer_gain = idle_gain + cs_ci / gain;
        comp_offset = values[COMP_OFFSET];

        // white noise over a half period, and the REF-synchronous voltage once a drive cycle
        noise_in_charge = values[NOISE_IN] * $sqrt(STEP / 2.0);
        noise_vm_step = values[NOISE_VM] * $sqrt(DRIVE_HZ / 2.0);

        // flicker noise as one Lorentzian a decade from 1 Hz up to the corner; their sum has the
        // density noise_vm^2 corner / f times (pi/2) / ln(10), which the level divides out
        flicker_count = 0;
        for (int pole = 0; pole < FLICKER_POLES; pole++) begin
            real frequency;
            real level;
            real decay;
            frequency = 10.0 ** pole;
            if (values[NOISE_VM] > 0.0 && frequency <= values[NOISE_VM_CORNER]) begin
                level = values[NOISE_VM] ** 2 * values[NOISE_VM_CORNER] * 2.0 * $ln(10.0) / PI / frequency;
                decay = $exp(-2.0 * PI * frequency / DRIVE_HZ);
                flicker_pole[flicker_count] = decay;
                flicker_drive[flicker_count] = $sqrt(level * frequency * PI / 2.0);
                flicker_count++;
            end
        end
    endfunction

    function automatic real uniform();
        longint unsigned mixed;
        random_state += 64'h9E3779B97F4A7C15;
        mixed = random_state;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        mixed = mixed ^ (mixed >> 31);
        return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real radius;
        real angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

    // flicker states start from their stationary spread, so a conversion needs no settling
    function automatic void reseed(longint seed);
        random_state = seed;
        spare_ready = 1'b0;
        for (int pole = 0; pole < flicker_count; pole++)
            flicker_state[pole] = flicker_drive[pole] * gaussian();
        next_vm();
    endfunction

    function automatic void next_vm();
        vm = 0.0;
        if (noise_vm_step == 0.0)
            return;
        for (int pole = 0; pole < flicker_count; pole++) begin
            flicker_state[pole] = flicker_pole[pole] * flicker_state[pole]
                                + flicker_drive[pole] * $sqrt(1.0 - flicker_pole[pole] ** 2) * gaussian();
            vm += flicker_state[pole];
        end
        vm += noise_vm_step * gaussian();
    endfunction

    function automatic real int2_output();
        if (rst)
            return 0.0;
        if (p2)
            return (int2_charge + cs_ci * sample + cff_ci * follower_gain * int1) / transfer_gain;
        return (int2_charge + cff_ci * follower_gain * int1) / idle_gain;
    endfunction

    // the half period that ends at this edge: REF switches ref_delay into it
    function automatic void integrate();
        real charge;
        real in_step;
        if (rst) begin
            int1 = 0.0;
            return;
        end

        charge = (ref_before ? drive_early[drive_phase] : -drive_early[drive_phase])
               + (refck ? drive_late[drive_phase] : -drive_late[drive_phase]);

        // op-amp input in step with REF: the second stage over A1, what the loop gain leaves, noise
        in_step = (vos_ref + vm + int1 / feedback_gain) * ref_response[ref_phase];
        if (noise_in_charge != 0.0)
            in_step += noise_in_charge * gaussian();
        charge += refck ? in_step : -in_step;

        int1 += charge / cint;
        if (int1 > swing_pos)
            int1 = swing_pos;
        if (int1 < -swing_neg)
            int1 = -swing_neg;
    endfunction

    always @(posedge clk or negedge clk) begin
        integrate();
        drive_phase = (drive_phase + 1) % PHASES;
        ref_phase = (ref_phase + 1) % PHASES;
        ref_before = refck;

        if (clk) begin
            if (drvd && !drv)
                drive_phase = 0;
            if (refd && !refck) begin
                ref_phase = 0;
                next_vm();
            end
            if (p1 && !p1d)
                sample = follower_gain * int1;
            drv = drvd;
            refck = refd;
            p1 = p1d;
            rst = rstd;
            if (rst) begin
                int1 = 0.0;
                int2_charge = 0.0;
            end
        end else begin
            if (cmpckd && !cmpck)
                bit_out <= int2_output() > comp_offset;
            if (p2 && !p2d && !rst)
                int2_charge = idle_gain * int2_output() - cff_ci * follower_gain * int1;
            p2 = p2d;
            cmpck = cmpckd;
        end
    end

endmodule
