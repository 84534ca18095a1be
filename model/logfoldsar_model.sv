// ---------------------------------------------------------------------------
// logfoldsar_model.sv  real-number model of the channel
// ---------------------------------------------------------------------------
`timescale 1ps/1ps

module logfoldsar_model (
    input  real        VIN,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    output logic [9:0] DOUT,
    output logic       DRDY,
    output logic       TDO,
    output logic       TSYNC
);

    logic       TRACK, FLASH, SAR;
    logic [5:0] DAC_EN, DAC_UP;
    logic       SIGN, CMP_P, CMP_N, CMP_READY;
    logic [7:1] THERM;

    logfoldsar_analog analog (
        .VIN       (VIN),
        .CLK       (CLK),
        .TRACK     (TRACK),
        .FLASH     (FLASH),
        .SAR       (SAR),
        .DAC_EN    (DAC_EN),
        .DAC_UP    (DAC_UP),
        .SIGN      (SIGN),
        .THERM     (THERM),
        .CMP_P     (CMP_P),
        .CMP_N     (CMP_N),
        .CMP_READY (CMP_READY)
    );

    logfoldsar_ctrl ctrl (
        .CLK       (CLK),
        .RST_N     (RST_N),
        .TEST      (TEST),
        .SIGN      (SIGN),
        .THERM     (THERM),
        .CMP_P     (CMP_P),
        .CMP_N     (CMP_N),
        .CMP_READY (CMP_READY),
        .TRACK     (TRACK),
        .FLASH     (FLASH),
        .SAR       (SAR),
        .DAC_EN    (DAC_EN),
        .DAC_UP    (DAC_UP),
        .DOUT      (DOUT),
        .DRDY      (DRDY),
        .TDO       (TDO),
        .TSYNC     (TSYNC)
    );

endmodule


// ---------------------------------------------------------------------------
// Sampler, flash, CDAC and SAR comparator
// ---------------------------------------------------------------------------
module logfoldsar_analog (
    input  real        VIN,
    input  logic       CLK,
    input  logic       TRACK,
    input  logic       FLASH,
    input  logic       SAR,
    input  logic [5:0] DAC_EN,
    input  logic [5:0] DAC_UP,
    output logic       SIGN,
    output logic [7:1] THERM,
    output logic       CMP_P,
    output logic       CMP_N,
    output logic       CMP_READY
);

    // Clock gating: the phases pass latches that are open while CLK is low
    logic track_l, flash_l, sar_l;

    initial {track_l, flash_l, sar_l} = 3'b000;

    always @(CLK, TRACK, FLASH, SAR)
        if (!CLK) {track_l, flash_l, sar_l} = {TRACK, FLASH, SAR};

    // Capacitor groups of one side, in the order of the array's ports
    localparam int GROUPS = 15;
    localparam int S      = 0;
    localparam int U1     = 1;
    localparam int R      = 8;
    localparam int D      = 14;

    function automatic int units(int g);
        if (g == S)  return 224;
        if (g <= R)  return 32;
        if (g == D)  return 1;
        return 1 << (D - 1 - g);
    endfunction

    function automatic string group_name(int g);
        if (g == S)  return "s";
        if (g < R)   return $sformatf("u%0d", g);
        if (g == R)  return "r";
        if (g == D)  return "d";
        return $sformatf("b%0d", D - 1 - g);
    endfunction

    localparam int P = 0;
    localparam int N = 1;

    // =======================================================================
    // Parameter file
    // =======================================================================
    string param_name  [$];
    real   param_value [$];
    bit    param_used  [$];
    string param_path;

    function automatic string trim(string text);
        int first, last;
        first = 0;
        last  = text.len() - 1;
        while (first <= last && (text[first] == " " || text[first] == "\t")) first++;
        while (last >= first && (text[last] == " " || text[last] == "\t" ||
                                 text[last] == "\n" || text[last] == "\r")) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    function automatic int find(string text, byte character);
        for (int i = 0; i < text.len(); i++)
            if (text[i] == character) return i;
        return -1;
    endfunction

    task automatic read_params();
        string  line, text, name, rest;
        integer file, number, equals, hash;
        real    value;

        if (!$value$plusargs("model_params=%s", param_path))
            $fatal(1, "model: no +model_params=FILE");
        file = $fopen(param_path, "r");
        if (file == 0)
            $fatal(1, "model: cannot read %s", param_path);

        number = 0;
        while ($fgets(line, file)) begin
            number++;
            hash = find(line, "#");
            text = line;
            if (hash == 0)     text = "";
            else if (hash > 0) text = line.substr(0, hash - 1);
            text = trim(text);
            if (text.len() == 0) continue;

            equals = find(text, "=");
            if (equals <= 0 || equals == text.len() - 1)
                $fatal(1, "model: %s line %0d is not 'name = value': %s", param_path, number, text);
            name = trim(text.substr(0, equals - 1));
            rest = trim(text.substr(equals + 1, text.len() - 1));
            if (name.len() == 0 || find(name, " ") >= 0 || $sscanf(rest, "%f%s", value, text) != 1)
                $fatal(1, "model: %s line %0d is not 'name = value': %s", param_path, number, trim(line));
            foreach (param_name[i])
                if (param_name[i] == name)
                    $fatal(1, "model: %s line %0d gives %s again", param_path, number, name);

            param_name.push_back(name);
            param_value.push_back(value);
            param_used.push_back(1'b0);
        end
        $fclose(file);
    endtask

    function automatic real take(string name);
        foreach (param_name[i])
            if (param_name[i] == name) begin
                param_used[i] = 1'b1;
                return param_value[i];
            end
        $fatal(1, "model: %s does not give %s", param_path, name);
    endfunction

    // =======================================================================
    // Parameters of each effect
    // =======================================================================
    integer seed;                       // state of every random draw
    real    vrefp_v, vrefn_v, vcm_v;    // CDAC references
    real    cap_ff [2][GROUPS];         // group weights, P and N
    real    top_ground_ff [2];          // top plate to ground, with the comparator
    real    top_cross_ff;               // top plate to top plate
    real    unit_mismatch_pct;          // sigma of one unit capacitor
    real    track_tau_ps;               // sampler time constant at zero input
    real    track_tau_spread_ps;        // its rise at full-scale input
    real    ktc_noise_uv;               // sampled kT/C noise, input-referred rms
    real    jitter_ps;                  // sampling clock jitter, rms
    real    tap_v [3:29];               // ladder taps
    real    sign_offset_mv;             // sign detector threshold
    real    flash_offset_pos_mv;        // flash threshold shift, positive set
    real    flash_offset_neg_mv;        // flash threshold shift, negative set
    real    sign_delay_ps;              // sign clock to SIGN, 10 mV from threshold
    real    sign_regen_ps;              // added for each e-fold less input
    real    flash_delay_ps;             // SIGN to THERM, 10 mV from threshold
    real    flash_regen_ps;             // the same for a flash comparator
    real    sar_offset_mv;              // SAR comparator offset at the top plates
    real    sar_noise_uv;               // SAR comparator noise at the top plates, rms
    real    cmp_delay_ps;               // SAR clock to CMP_READY, 1 mV at the top plates
    real    cmp_regen_ps;               // the same for the SAR comparator
    real    flash_settle_tau_ps;        // top plates after an S or U step
    real    sar_settle_tau_ps;          // top plates after an R..B0 step

    bit     loaded = 1'b0;

    // =======================================================================
    // State of a conversion
    // =======================================================================
    real      vin_held;             // VIN since its last event
    real      vin_track;            // tracked input
    real      vin_slope;            // VIN slope between its last two events
    realtime  vin_time;             // time of vin_track
    realtime  vin_event = 0;        // time of the last VIN event

    real      sampled_v;            // held by the flash samplers
    real      cdac_sampled_v;       // held on the CDAC, with its kT/C noise
    real      bottom_v [2];         // bottom plates at the sampling instant
    bit       sampled = 1'b0;

    bit       sign_fired  = 1'b0;
    bit [7:1] flash_fired = '0;

    localparam int FLASH_STEP = 0;
    localparam int SAR_STEP   = 1;
    localparam int FLOATING   = 2;

    int       level [GROUPS];       // P plate at VREFP (+1), VCM (0) or VREFN (-1)
    real      charge [2];           // sum of C x (plate - sampled input)
    real      total [2];            // capacitance on each top plate

    real      goal_v;               // comparator input once settled
    real      residue_v [2];        // still to come of the flash and SAR steps
    realtime  residue_time [2];

    function automatic real gauss();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        read_params();

        seed                = $rtoi(take("seed"));
        vrefp_v             = take("vrefp_v");
        vrefn_v             = take("vrefn_v");
        vcm_v               = take("vcm_v");
        for (int g = 0; g < GROUPS; g++) begin
            cap_ff[P][g]    = take({"cap_p_", group_name(g), "_ff"});
            cap_ff[N][g]    = take({"cap_n_", group_name(g), "_ff"});
        end
        top_ground_ff[P]    = take("top_p_ground_ff");
        top_ground_ff[N]    = take("top_n_ground_ff");
        top_cross_ff        = take("top_cross_ff");
        unit_mismatch_pct   = take("unit_mismatch_pct");
        track_tau_ps        = take("track_tau_ps");
        track_tau_spread_ps = take("track_tau_spread_ps");
        ktc_noise_uv        = take("ktc_noise_uv");
        jitter_ps           = take("jitter_ps");
        for (int k = 3; k <= 29; k++)
            tap_v[k]        = take($sformatf("tap_%0d_v", k));
        sign_offset_mv      = take("sign_offset_mv");
        flash_offset_pos_mv = take("flash_offset_pos_mv");
        flash_offset_neg_mv = take("flash_offset_neg_mv");
        sign_delay_ps       = take("sign_delay_ps");
        sign_regen_ps       = take("sign_regen_ps");
        flash_delay_ps      = take("flash_delay_ps");
        flash_regen_ps      = take("flash_regen_ps");
        sar_offset_mv       = take("sar_offset_mv");
        sar_noise_uv        = take("sar_noise_uv");
        cmp_delay_ps        = take("cmp_delay_ps");
        cmp_regen_ps        = take("cmp_regen_ps");
        flash_settle_tau_ps = take("flash_settle_tau_ps");
        sar_settle_tau_ps   = take("sar_settle_tau_ps");

        foreach (param_name[i])
            if (!param_used[i])
                $fatal(1, "model: %s gives an unknown parameter %s", param_path, param_name[i]);

        draw_mismatch();
        vin_held  = VIN;
        vin_track = VIN;
        vin_slope = 0.0;
        vin_time  = $realtime;
        loaded    = 1'b1;
    end

    // =======================================================================
    // Unit mismatch
    // =======================================================================
    // Every unit of a group gets its own draw, so a group of n units
    // spreads by sqrt(n) unit sigmas about its extracted weight. The draws
    // come first in the random sequence, so the array stays the same
    // whatever noise the parameter file switches on.
    task automatic draw_mismatch();
        real spread;
        for (int side = P; side <= N; side++)
            for (int g = 0; g < GROUPS; g++) begin
                spread = 0.0;
                for (int unit = 0; unit < units(g); unit++)
                    spread += 0.01 * unit_mismatch_pct * gauss();
                cap_ff[side][g] *= 1.0 + spread / units(g);
            end
    endtask

    // =======================================================================
    // Decision delay
    // =======================================================================
    // A latch regenerates from its input, so it takes one regeneration
    // time constant longer for each e-fold less input than the reference
    // input at which its delay was measured.
    function real decision_delay(real delay_ps, real regen_ps, real input_v, real reference_v);
        real delay;
        delay = delay_ps + regen_ps * $ln(reference_v / (((input_v < 0.0) ? -input_v : input_v) + 1e-9));
        return (delay > 1.0) ? delay : 1.0;
    endfunction

    // =======================================================================
    // Tracking
    // =======================================================================
    // A first-order track whose time constant rises with the square of the
    // input, as the switch resistance does. VIN is taken as held between
    // its events, so a tone must be given in steps short against the time
    // constant.
    function real track_tau(real vin);
        real share;
        share = vin / (vrefp_v - vrefn_v);
        return track_tau_ps + track_tau_spread_ps * share * share;
    endfunction

    task track_to_now();
        real elapsed, tau;
        elapsed = $realtime - vin_time;
        tau     = track_tau(vin_track);
        if (tau > 0.0)
            vin_track = vin_held + (vin_track - vin_held) * $exp(-elapsed / tau);
        else
            vin_track = vin_held;
        vin_time = $realtime;
    endtask

    always @(VIN)
        if (loaded) begin
            track_to_now();
            if ($realtime > vin_event)
                vin_slope = (VIN - vin_held) / ($realtime - vin_event);
            vin_event = $realtime;
            vin_held  = VIN;
        end

    // =======================================================================
    // Sampling at the end of track
    // =======================================================================
    always @(negedge track_l)
        if (loaded) begin
            real slope, tau;
            track_to_now();
            tau   = track_tau(vin_track);
            slope = (tau > 0.0) ? (vin_held - vin_track) / tau : vin_slope;

            sampled_v      = vin_track + slope * jitter_ps * gauss();
            cdac_sampled_v = sampled_v + 1e-6 * ktc_noise_uv * gauss();
            bottom_v[P]    = vcm_v + cdac_sampled_v / 2.0;
            bottom_v[N]    = vcm_v - cdac_sampled_v / 2.0;

            sampled = 1'b1;
            release_top_plates();
        end

    // =======================================================================
    // Sign detector and flash
    // =======================================================================
    // The sign detector fires on the flash clock, and the held sign fires
    // the seven comparators on the reference set it selects. Each U floats
    // until its own decision drives it, and S until the first of them.
    function real threshold_v(int j, bit positive);
        real span;
        span = tap_v[16 + 2 * j - 1] - tap_v[16 - 2 * j + 1];
        return positive ? span + 1e-3 * flash_offset_pos_mv
                        : -span + 1e-3 * flash_offset_neg_mv;
    endfunction

    initial begin
        SIGN  = 1'b0;
        THERM = '0;
    end

    always @(posedge track_l) begin
        SIGN        = 1'b0;
        THERM       = '0;
        sign_fired  = 1'b0;
        flash_fired = '0;
        sampled     = 1'b0;
    end

    always @(posedge CLK)
        if (loaded && flash_l && !track_l) begin
            real overdrive, delay;
            overdrive   = sampled_v - 1e-3 * sign_offset_mv;
            delay       = decision_delay(sign_delay_ps, sign_regen_ps, overdrive, 0.01);
            SIGN       <= #(delay) overdrive > 0.0;
            sign_fired <= #(delay) 1'b1;
        end

    always @(posedge sign_fired)
        for (int j = 1; j <= 7; j++) begin
            real overdrive, delay;
            overdrive       = sampled_v - threshold_v(j, SIGN);
            delay           = decision_delay(flash_delay_ps, flash_regen_ps, overdrive, 0.01);
            THERM[j]       <= #(delay) overdrive > 0.0;
            flash_fired[j] <= #(delay) 1'b1;
        end

    // =======================================================================
    // CDAC charge redistribution
    // =======================================================================
    // Each top plate keeps its charge from the sampling instant, so a
    // bottom plate that moves from the sampled input to a reference adds
    // its capacitor times that move to the plate's charge. A floating
    // bottom plate (every group between sampling and its first drive)
    // carries no charge and drops out. The sums are kept up to date plate
    // by plate, because a loop over every group at each move costs more
    // than the rest of the model in Icarus.

    // The level a group's drivers set now; the N plate takes the opposite.
    // R..D float with S and U until the SAR phase takes them to VCM.
    function int plate_level(int g);
        if (g == S)
            return (sign_fired && |flash_fired) ? (SIGN ? 1 : -1) : FLOATING;
        if (g < R)
            return flash_fired[g] ? (THERM[g] ? 1 : -1) : FLOATING;
        if (g < D && DAC_EN[R + 5 - g])
            return DAC_UP[R + 5 - g] ? 1 : -1;
        return sar_l ? 0 : FLOATING;
    endfunction

    function real level_v(int value);
        return (value > 0) ? vrefp_v : (value < 0) ? vrefn_v : vcm_v;
    endfunction

    // Top-plate swing difference N minus P, positive when the input lies
    // above the DAC
    function real comparator_input();
        real det, swing_p, swing_n;
        det     = total[P] * total[N] - top_cross_ff * top_cross_ff;
        swing_p = (charge[P] * total[N] + top_cross_ff * charge[N]) / det;
        swing_n = (charge[N] * total[P] + top_cross_ff * charge[P]) / det;
        return swing_n - swing_p;
    endfunction

    task move_plate(int g, int value);
        if (value == level[g]) return;
        if (level[g] != FLOATING) begin
            total[P]  -= cap_ff[P][g];
            total[N]  -= cap_ff[N][g];
            charge[P] -= cap_ff[P][g] * (level_v(level[g]) - bottom_v[P]);
            charge[N] -= cap_ff[N][g] * (level_v(-level[g]) - bottom_v[N]);
        end
        if (value != FLOATING) begin
            total[P]  += cap_ff[P][g];
            total[N]  += cap_ff[N][g];
            charge[P] += cap_ff[P][g] * (level_v(value) - bottom_v[P]);
            charge[N] += cap_ff[N][g] * (level_v(-value) - bottom_v[N]);
        end
        level[g] = value;
        step_to(comparator_input(), (g < R) ? FLASH_STEP : SAR_STEP);
    endtask

    // Top plates at VTOP, every plate still on the input
    task release_top_plates();
        total[P]  = top_ground_ff[P] + top_cross_ff;
        total[N]  = top_ground_ff[N] + top_cross_ff;
        charge[P] = 0.0;
        charge[N] = 0.0;
        for (int g = 0; g < GROUPS; g++)
            level[g] = FLOATING;
        goal_v = 0.0;
        for (int kind = FLASH_STEP; kind <= SAR_STEP; kind++) begin
            residue_v[kind]    = 0.0;
            residue_time[kind] = $realtime;
        end
        for (int g = 0; g < GROUPS; g++)
            move_plate(g, plate_level(g));
    endtask

    always @(SIGN, sign_fired, flash_fired)
        if (sampled) move_plate(S, plate_level(S));

    always @(THERM, flash_fired)
        if (sampled)
            for (int g = U1; g < R; g++) move_plate(g, plate_level(g));

    always @(DAC_EN, DAC_UP, sar_l)
        if (sampled)
            for (int g = R; g <= D; g++) move_plate(g, plate_level(g));

    // =======================================================================
    // Settling
    // =======================================================================
    // The comparator input heads for the charge balance of the present
    // plates. What is still missing of the flash steps (S and U drivers)
    // and of the SAR steps (R..B0 drivers) decays with each driver set's
    // own time constant.
    function real residue_now(int kind);
        real tau;
        tau = (kind == FLASH_STEP) ? flash_settle_tau_ps : sar_settle_tau_ps;
        if (tau <= 0.0) return 0.0;
        return residue_v[kind] * $exp(-($realtime - residue_time[kind]) / tau);
    endfunction

    function real settled_input();
        return goal_v - residue_now(FLASH_STEP) - residue_now(SAR_STEP);
    endfunction

    task step_to(real goal, int kind);
        residue_v[kind]    = residue_now(kind) + goal - goal_v;
        residue_time[kind] = $realtime;
        goal_v             = goal;
    endtask

    // =======================================================================
    // SAR comparator
    // =======================================================================
    // It decides on the rising edge and answers a decision delay later;
    // the falling edge resets it.
    initial begin
        CMP_P     = 1'b0;
        CMP_N     = 1'b0;
        CMP_READY = 1'b0;
    end

    always @(posedge CLK)
        if (loaded && sar_l) begin
            real overdrive, delay;
            overdrive  = settled_input() + 1e-6 * sar_noise_uv * gauss() - 1e-3 * sar_offset_mv;
            delay      = decision_delay(cmp_delay_ps, cmp_regen_ps, overdrive, 0.001);
            CMP_P     <= #(delay) overdrive > 0.0;
            CMP_N     <= #(delay) overdrive <= 0.0;
            CMP_READY <= #(delay) 1'b1;
        end

    always @(negedge CLK) begin
        CMP_P     <= 1'b0;
        CMP_N     <= 1'b0;
        CMP_READY <= 1'b0;
    end

endmodule
