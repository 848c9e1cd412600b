// VCO real-number model

`timescale 1ps / 1fs

module vco_model (
    input  logic [4:0] band,
    input  real        vtune,
    input  logic       en,
    output logic       div_clk,
    output real        frequency,
    output real        amplitude
);

    localparam real PI = 3.141592653589793;
    localparam int DIVIDE = 16;
    localparam int PARAMETER_COUNT = 23;
    localparam real UNKNOWN_POLL_PS = 1000.0;

    // Phase noise reference point of the jitter figure
    localparam real NOISE_OFFSET = 1.0e6;
    localparam real NOISE_CARRIER = 2.44e9;

    // Typical values
    // Fitted at tt by the model bench on the extracted core (signoff sim
    // signoff/vco.toml model --corner tt, on the working tree of commit
    // c3d6492). The phase noise is the pnoise bench's tt figure, the start-up
    // delay the startup bench's t90 at ss_hot and the enable offset gives the
    // first bench's settle_error at ff_cold (1.50 MHz) 600 ns after enable,
    // all three from the clean-clone CI run of commit 9cba182. No run gives
    // the decay after enable, and 300 ns is chosen to end it inside the
    // start window of the bias, which closes 0.55 to 1.11 us after enable.
    // The code offset is the b4step bench's window error at tt (schematic
    // core), held by the 25 us tail filter.
    // The first bench has since read settle_error within one power-up run,
    // at most 0.41 MHz (ss_cold) in the clean-clone CI run of b06b4f2; 1.50 MHz
    // had compared a search run with the divider against that run. The
    // larger offset is kept, a harsher power-up for the logic bench.
    real tank_l_h           = 2e-9;
    real tank_r_ohm         = 10.4767349;
    real c0_f               = 1.67981563e-12;
    real c_bit_f [5]        = '{2.03392301e-14, 3.81229704e-14, 7.61879219e-14, 1.52335524e-13, 3.05637045e-13};
    real cvar_span_f        = 5.4495027e-14;
    real cvar_inflection_v  = 0.760793929;
    real cvar_width_v       = 0.348259178;
    real amplitude0_v       = 1.09689;
    real amplitude_bit_v [5] = '{-0.00055, -0.00675, -0.01319, -0.02407, -0.03983};
    real pn_1mhz_dbc        = -115.9;
    real startup_delay_s    = 7.04e-8;
    real enable_offset_hz   = 8.8e6;
    real enable_tau_s       = 3e-7;
    real code_offset_hz     = -0.35e6;
    real code_tau_s         = 2.5e-5;

    // Parameter file
    string parameter_path;
    string parameter_names [PARAMETER_COUNT] = '{
        "tank_l_h", "tank_r_ohm", "c0_f", "c_bit0_f", "c_bit1_f", "c_bit2_f", "c_bit3_f", "c_bit4_f",
        "cvar_span_f", "cvar_inflection_v", "cvar_width_v",
        "amplitude0_v", "amplitude_bit0_v", "amplitude_bit1_v", "amplitude_bit2_v",
        "amplitude_bit3_v", "amplitude_bit4_v",
        "pn_1mhz_dbc", "startup_delay_s", "enable_offset_hz", "enable_tau_s",
        "code_offset_hz", "code_tau_s"};

    function automatic void set_parameter(input int index, input real value);
        case (index)
            0:  tank_l_h = value;
            1:  tank_r_ohm = value;
            2:  c0_f = value;
            3:  c_bit_f[0] = value;
            4:  c_bit_f[1] = value;
            5:  c_bit_f[2] = value;
            6:  c_bit_f[3] = value;
            7:  c_bit_f[4] = value;
            8:  cvar_span_f = value;
            9:  cvar_inflection_v = value;
            10: cvar_width_v = value;
            11: amplitude0_v = value;
            12: amplitude_bit_v[0] = value;
            13: amplitude_bit_v[1] = value;
            14: amplitude_bit_v[2] = value;
            15: amplitude_bit_v[3] = value;
            16: amplitude_bit_v[4] = value;
            17: pn_1mhz_dbc = value;
            18: startup_delay_s = value;
            19: enable_offset_hz = value;
            20: enable_tau_s = value;
            21: code_offset_hz = value;
            22: code_tau_s = value;
        endcase
    endfunction

    task automatic read_parameters();
        int    file;
        int    fields;
        int    index;
        string line;
        string name;
        real   value;
        bit    seen [PARAMETER_COUNT];

        file = $fopen(parameter_path, "r");
        if (file == 0)
            $fatal(1, "vco_model: cannot open parameter file %s", parameter_path);
        while ($fgets(line, file) > 0) begin
            // Skip blank lines and comments
            name = "";
            fields = $sscanf(line, "%s %g", name, value);
            if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "vco_model: cannot read the line '%s' of %s", line, parameter_path);

            // Look the name up
            index = -1;
            for (int entry = 0; entry < PARAMETER_COUNT; entry++)
                if (parameter_names[entry] == name)
                    index = entry;
            if (index < 0)
                $fatal(1, "vco_model: unknown parameter %s in %s", name, parameter_path);
            set_parameter(index, value);
            seen[index] = 1'b1;
        end
        $fclose(file);

        // Insist on every parameter
        for (int entry = 0; entry < PARAMETER_COUNT; entry++)
            if (!seen[entry])
                $fatal(1, "vco_model: parameter %s is missing from %s", parameter_names[entry], parameter_path);
    endtask

    // Jitter seed
    integer seed = 1;

    initial begin
        if ($value$plusargs("vco_params=%s", parameter_path))
            read_parameters();
        if ($value$plusargs("vco_seed=%d", seed))
            $display("vco_model: jitter seed %0d", seed);
    end

    // Tank
    function automatic real varactor_capacitance(input real tune);
        return -0.5 * cvar_span_f * $tanh((tune - cvar_inflection_v) / cvar_width_v);
    endfunction

    function automatic real tank_capacitance(input logic [4:0] code, input real tune);
        real capacitance;
        capacitance = c0_f + varactor_capacitance(tune);
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (code[bit_index])
                capacitance += c_bit_f[bit_index];
        return capacitance;
    endfunction

    // The series loss is fitted on code 31 and stands for the pull of the
    // active devices on the frequency, which grows with the tank capacitance
    // faster than the inductor's own loss would make it.
    function automatic real tank_frequency(input logic [4:0] code, input real tune);
        return $sqrt(1.0 / (tank_l_h * tank_capacitance(code, tune)) - (tank_r_ohm / tank_l_h) ** 2) / (2.0 * PI);
    endfunction

    function automatic real code_amplitude(input logic [4:0] code);
        real level;
        level = amplitude0_v;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if (code[bit_index])
                level += amplitude_bit_v[bit_index];
        return level;
    endfunction

    // Settling after enable and after a code change
    // Every change of band adds code_offset_hz scaled by its signed step over
    // 16 codes, so setting b4 alone gives the full offset. The offsets decay
    // with the tail filter and add up. The first known code sets none.
    real enable_time_s = 0.0;
    real code_change_s = 0.0;
    real code_offset_now_hz = 0.0;
    int  code_last = -1;

    always @(band) begin
        if (!$isunknown(band)) begin
            if (code_last >= 0)
                code_offset_now_hz = code_offset_now_hz * $exp(-($realtime * 1.0e-12 - code_change_s) / code_tau_s)
                                     + code_offset_hz * (int'(band) - code_last) / 16.0;
            code_change_s = $realtime * 1.0e-12;
            code_last = int'(band);
        end
    end

    function automatic real settling_offset(input real time_s);
        real offset;
        offset = code_offset_now_hz * $exp(-(time_s - code_change_s) / code_tau_s);
        offset += enable_offset_hz * $exp(-(time_s - enable_time_s - startup_delay_s) / enable_tau_s);
        return offset;
    endfunction

    // Half period of the divided clock with jitter
    // The phase noise L = f0^2 c / df^2 of a free-running oscillator gives a
    // period variance of c T in every cycle. The frequency is taken once for
    // the eight cycles, because it moves far slower than that.
    function automatic real half_period_s(input real time_s);
        real rate;
        real noise;
        real sigma;
        real span;
        rate = tank_frequency(band, vtune) + settling_offset(time_s);
        frequency = rate;
        noise = 10.0 ** (pn_1mhz_dbc / 10.0) * (NOISE_OFFSET / NOISE_CARRIER) ** 2;
        sigma = $sqrt(noise / rate);
        span = 0.0;
        for (int cycle = 0; cycle < DIVIDE / 2; cycle++)
            span += 1.0 / rate + sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        return span;
    endfunction

    // Divided clock
    // Edge times are accumulated as reals and every delay is taken against
    // the absolute edge time, so rounding to the femtosecond never builds up.
    logic dropped = 1'b0;
    real  edge_ps;

    always @(negedge en) begin
        dropped = 1'b1;
        div_clk = 1'b0;
        frequency = 0.0;
        amplitude = 0.0;
    end

    initial begin
        div_clk = 1'b0;
        frequency = 0.0;
        amplitude = 0.0;
        forever begin
            // Wait for enable
            if (en !== 1'b1)
                @(posedge en);
            dropped = 1'b0;
            enable_time_s = $realtime * 1.0e-12;

            // Start up
            #(startup_delay_s * 1.0e12);
            edge_ps = $realtime;

            // Toggle every eight VCO periods
            // An unknown band gives an unknown div_clk, looked at again every
            // nanosecond.
            while (!dropped && en === 1'b1) begin
                if ($isunknown(band)) begin
                    frequency = 0.0;
                    amplitude = 0.0;
                    edge_ps += UNKNOWN_POLL_PS;
                end else begin
                    edge_ps += 1.0e12 * half_period_s(edge_ps * 1.0e-12);
                    amplitude = code_amplitude(band);
                end
                #(edge_ps - $realtime);
                if (dropped || en !== 1'b1)
                    break;
                if ($isunknown(band))
                    div_clk = 1'bx;
                else
                    div_clk = (div_clk === 1'b1) ? 1'b0 : 1'b1;
            end
            div_clk = 1'b0;
        end
    end

endmodule
