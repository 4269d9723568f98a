// Beam element model

`timescale 1ns / 1ps

// phasor at the IF
class complex_t;
    real re, im;

    function new(input real re_part = 0.0, input real im_part = 0.0);
        re = re_part;
        im = im_part;
    endfunction
endclass

module beam_model;
    localparam real PI = 3.141592653589793;
    localparam int PATHS = 4;
    localparam int CODES = 32;
    localparam int ELEMENTS = 4;

    // corner parameters
    real f_lo, f_if, r_source, r_on, c_bb, input_level, rf_amplitude;
    real rapp_smoothness, rapp_saturation;
    real v_alpha [CODES];
    real v_rest [CODES];
    real c_sampled [CODES];
    int  bank_of [CODES];
    int  quad_of [CODES];
    bit  bank_seen [CODES];
    bit  phase_seen [CODES];
    bit  listed [CODES];
    bit  bank_used [CODES];
    bit  list_given;
    int  first_code;

    // complex helpers
    function automatic complex_t cx(input real re, input real im);
        complex_t value;
        value = new(re, im);
        return value;
    endfunction

    function automatic complex_t cx_add(input complex_t a, input complex_t b);
        return cx(a.re + b.re, a.im + b.im);
    endfunction

    function automatic complex_t cx_mul(input complex_t a, input complex_t b);
        return cx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
    endfunction

    function automatic complex_t cx_div(input complex_t a, input complex_t b);
        real norm;
        norm = b.re * b.re + b.im * b.im;
        return cx((a.re * b.re + a.im * b.im) / norm, (a.im * b.re - a.re * b.im) / norm);
    endfunction

    function automatic complex_t cx_scale(input complex_t a, input real k);
        return cx(a.re * k, a.im * k);
    endfunction

    function automatic complex_t cx_turn(input real radians);
        return cx($cos(radians), $sin(radians));
    endfunction

    function automatic complex_t cx_parallel(input complex_t a, input complex_t b);
        return cx_div(cx_mul(a, b), cx_add(a, b));
    endfunction

    function automatic real cx_abs(input complex_t a);
        return $sqrt(a.re * a.re + a.im * a.im);
    endfunction

    // baseband resistance of one path
    function automatic real r_baseband(input real c_s);
        return 1.0 / (2.0 * f_lo * c_s);
    endfunction

    function automatic complex_t z_baseband(input real c_s);
        return cx_parallel(cx(r_baseband(c_s), 0.0), cx_div(cx(1.0, 0.0), cx(0.0, 2.0 * PI * f_if * c_bb)));
    endfunction

    // baseband impedance seen at the RF node
    function automatic complex_t z_translated(input real c_s);
        return cx_scale(z_baseband(c_s), 2.0 / (PI * PI));
    endfunction

    // input impedance with the harmonic shunt
    // The shunt of a 4-path 25% mixer is about 4.3 (R_s + R_on), which this
    // model takes as exact.
    function automatic complex_t z_input(input real c_s);
        real r_shunt;
        r_shunt = 4.3 * (r_source + r_on);
        return cx_parallel(cx_add(cx(r_on, 0.0), z_translated(c_s)), cx(r_shunt, 0.0));
    endfunction

    // Rapp compression of the switches
    function automatic real rapp(input real level);
        return 1.0 / $pow(1.0 + $pow(level / rapp_saturation, 2.0 * rapp_smoothness), 1.0 / (2.0 * rapp_smoothness));
    endfunction

    // RF node and baseband voltage of one path
    function automatic complex_t v_node(input real c_s);
        return cx_scale(cx_div(z_input(c_s), cx_add(cx(r_source, 0.0), z_input(c_s))), rf_amplitude);
    endfunction

    function automatic real rf_node(input real c_s);
        return cx_abs(v_node(c_s));
    endfunction

    function automatic complex_t v_path(input real c_s);
        complex_t switched;
        switched = cx_div(cx_mul(v_node(c_s), z_translated(c_s)), cx_add(cx(r_on, 0.0), z_translated(c_s)));
        return cx_scale(switched, rapp(rf_node(c_s)) * 2.0 * $sqrt(2.0) / PI);
    endfunction

    // slice weights, the alpha side a quarter of the LO ahead
    // The weights are read in the last of three periods with the input held, so
    // they include the charge that the bank carries from one period to the next.
    // The alpha side of a bus comes from the next path, which is sampled a
    // quarter of an LO period later and also dumped a quarter period later, so
    // the two sides meet at exactly 90 degrees at every IF.
    function automatic complex_t v_packets(input int bank);
        complex_t rest, alpha;
        rest = cx(v_rest[bank] / input_level, 0.0);
        alpha = cx_scale(cx_turn(PI / 2.0), v_alpha[bank] / input_level);
        return cx_mul(v_path(c_sampled[bank]), cx_add(rest, alpha));
    endfunction

    // quadrant routing and averaging on the buses
    // Slices a and b each put one packet on I+ and one on I- in every period,
    // among the packets of all four elements, and I- carries the inverted paths.
    function automatic complex_t v_output(input int phase_code);
        int quadrant;
        complex_t bus;
        quadrant = $clog2(quad_of[phase_code]);
        bus = cx_scale(v_packets(bank_of[phase_code]), 2.0 / (PATHS * ELEMENTS));
        return cx_mul(cx_turn(quadrant * PI / 2.0), cx_scale(bus, 2.0));
    endfunction

    // read one parameter file
    task automatic read_parameters(input string path);
        int file, count, index, first, second;
        string key;
        reg [8*256:1] line;
        real value, alpha, rest, c_s;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "beam_model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", key);
            if (count != 1)
                break;
            if (key.substr(0, 0) == "#") begin
                void'($fgets(line, file));
                continue;
            end
            if (key == "bank") begin
                if ($fscanf(file, "%d %f %f %f", index, alpha, rest, c_s) != 4 || index < 0 || index >= CODES)
                    $fatal(1, "beam_model: %s: garbled bank line", path);
                v_alpha[index] = alpha;
                v_rest[index] = rest;
                c_sampled[index] = c_s;
                bank_seen[index] = 1'b1;
                continue;
            end
            if (key == "phase_codes") begin
                if (list_given || $fscanf(file, "%d", count) != 1 || count < 1 || count > CODES)
                    $fatal(1, "beam_model: %s: garbled phase code list", path);
                list_given = 1'b1;
                for (int entry = 0; entry < count; entry++) begin
                    if ($fscanf(file, "%d", index) != 1 || index < 0 || index >= CODES || listed[index])
                        $fatal(1, "beam_model: %s: garbled phase code list", path);
                    listed[index] = 1'b1;
                    if (entry == 0)
                        first_code = index;
                end
                continue;
            end
            if (key == "phase") begin
                if ($fscanf(file, "%d %d %d", index, first, second) != 3 || index < 0 || index >= CODES)
                    $fatal(1, "beam_model: %s: garbled phase line", path);
                bank_of[index] = first;
                quad_of[index] = second;
                phase_seen[index] = 1'b1;
                continue;
            end
            if ($fscanf(file, "%f", value) != 1)
                $fatal(1, "beam_model: %s: %s has no value", path, key);
            if (key == "f_lo_hz") f_lo = value;
            else if (key == "f_if_hz") f_if = value;
            else if (key == "r_source_ohm") r_source = value;
            else if (key == "r_on_ohm") r_on = value;
            else if (key == "c_bb_f") c_bb = value;
            else if (key == "input_v") input_level = value;
            else if (key == "rf_amplitude_v") rf_amplitude = value;
            else if (key == "rapp_smoothness") rapp_smoothness = value;
            else if (key == "rapp_saturation_v") rapp_saturation = value;
            else if (key != "trim_code") $fatal(1, "beam_model: %s: unknown field %s", path, key);
        end
        $fclose(file);
    endtask

    // check that every field arrived
    // Without a phase code list every code runs and every bank is needed. With
    // one, exactly the banks of the listed codes must be there, so a file
    // written for other codes stops the model.
    task automatic check_parameters();
        if (f_lo <= 0.0 || f_if <= 0.0 || r_source <= 0.0 || r_on <= 0.0 || c_bb <= 0.0
                || input_level <= 0.0 || rf_amplitude <= 0.0 || rapp_smoothness <= 0.0 || rapp_saturation <= 0.0)
            $fatal(1, "beam_model: a scalar field is missing or not positive");
        if (!list_given) begin
            first_code = 0;
            for (int code = 0; code < CODES; code++)
                listed[code] = 1'b1;
        end
        for (int code = 0; code < CODES; code++) begin
            if (!listed[code]) begin
                if (phase_seen[code])
                    $fatal(1, "beam_model: phase code %0d is not in the phase code list", code);
                continue;
            end
            if (!phase_seen[code] || bank_of[code] < 0 || bank_of[code] >= CODES
                    || $countones(quad_of[code]) != 1 || quad_of[code] > 8)
                $fatal(1, "beam_model: phase code %0d is missing or not one-hot", code);
            bank_used[bank_of[code]] = 1'b1;
        end
        for (int code = 0; code < CODES; code++) begin
            if ((bank_used[code] || !list_given) && (!bank_seen[code] || c_sampled[code] <= 0.0))
                $fatal(1, "beam_model: bank code %0d is missing", code);
            if (list_given && bank_seen[code] && !bank_used[code])
                $fatal(1, "beam_model: bank code %0d is used by no listed phase code", code);
        end
    endtask

    initial begin
        string path;
        complex_t output_phasor, impedance;
        real level_dbm;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "beam_model: give the parameter file as +params=PATH");
        read_parameters(path);
        check_parameters();
        impedance = z_input(c_sampled[bank_of[first_code]]);
        $display("beam_model: %s, R_BB %.1f ohm, Re(Zin) %.1f ohm and RF node %.4e V at bank code %0d", path,
            r_baseband(c_sampled[bank_of[first_code]]), impedance.re, rf_node(c_sampled[bank_of[first_code]]),
            bank_of[first_code]);
        // sweep the source level on phase code 0
        // The level is the available power of the 50 ohm source, so the Rapp
        // factor sees the RF node that each level gives.
        if ($test$plusargs("sweep")) begin
            if (!listed[0])
                $fatal(1, "beam_model: %s: the level sweep runs on phase code 0, which is not listed", path);
            for (int step = 0; step <= 1000; step++) begin
                level_dbm = -30.0 + 0.05 * step;
                rf_amplitude = $sqrt(8.0 * r_source * 1.0e-3 * $pow(10.0, level_dbm / 10.0));
                output_phasor = v_output(0);
                $display("model_level %.3f %.6e %.6e", level_dbm, rf_amplitude, cx_abs(output_phasor));
            end
            $finish;
        end

        // print one phasor per listed phase code
        for (int code = 0; code < CODES; code++) begin
            if (!listed[code])
                continue;
            output_phasor = v_output(code);
            $display("model_code %0d %0d %0d %.6f %.6e", code, bank_of[code], quad_of[code],
                $atan2(output_phasor.im, output_phasor.re) * 180.0 / PI, cx_abs(output_phasor));
        end
        $finish;
    end
endmodule
