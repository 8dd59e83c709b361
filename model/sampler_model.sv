`timescale 1ps / 1fs

module sampler_model #(
    parameter real time_step = 50.0e-12
) (
    input real inp,
    input real inn,
    output real outp,
    output real outn,
    input logic clk,
    input logic monitor,
    input real vcm,
    input real ibias,
    output logic phi1,
    output logic phi2,
    output logic phi2e,
    input real vdd,
    input real vss
);

    // ibias, vdd and vss complete the transistor top's ports, and the model does not read them.

    localparam real unit = 1.0e-12;
    localparam real pi = 3.141592653589793;
    localparam int most_values = 64;
    localparam int shared_count = 5;
    localparam int per_mode_count = 12;
    localparam int name_count = shared_count + 2 * per_mode_count;

    // shared names
    localparam int capacitance_name = 0;
    localparam int switch_input_name = 1;
    localparam int switch_resistance_name = 2;
    localparam int aperture_name = 3;
    localparam int aperture_input_name = 4;

    // names per mode, offset from the mode's first
    localparam int transfer_input_name = 0;
    localparam int transfer_held_name = 1;
    localparam int bandwidth_name = 2;
    localparam int feedback_name = 3;
    localparam int slew_name = 4;
    localparam int hold_start_name = 5;
    localparam int noise_name = 6;
    localparam int early_gap_name = 7;
    localparam int nonoverlap_gap_name = 8;
    localparam int clock_delay_name = 9;
    localparam int step_name = 10;
    localparam int step_error_name = 11;

    string parameter_file;
    string name [0:name_count-1];
    real stored [0:name_count-1][0:most_values-1];
    int stored_count [0:name_count-1];
    int stored_line [0:name_count-1];
    string word [0:most_values];
    int word_count;

    // parameters
    real capacitance;
    // interpolated tables: the switch resistance, then the step error of each mode
    localparam int switch_table = 0;
    localparam int step_table = 1;
    int table_count [0:2];
    real table_input [0:2][0:most_values-1];
    real table_output [0:2][0:most_values-1];
    // cubic fits: the transfer of each mode, then the aperture
    localparam int aperture_fit = 2;
    real fit_scale [0:2];
    real coefficient [0:2][0:3];
    real bandwidth [0:1];
    real feedback [0:1];
    real slew [0:1];
    real hold_start [0:1];
    real noise [0:1];
    real early_gap [0:1];
    real nonoverlap_gap [0:1];
    real clock_delay [0:1];
    bit given [0:1];
    bit noise_on = 1'b1;
    integer seed = 1;

    // state
    int mode = 0;
    bit tracking = 1'b0;
    bit track_ending = 1'b0;
    bit sample_taken = 1'b0;
    bit settling = 1'b0;
    logic phi1e;
    real track_begin;
    real track_end;
    real sampling_edge;
    real hold_begin;
    real vcs_positive;
    real vcs_negative;
    real sampled_input;
    real held;
    real previous_sample = 0.0;
    real step_residual;
    real time_now;
    int steps_read = 0;
    real oldest_positive;
    real oldest_negative;
    real previous_positive;
    real previous_negative;
    real latest_positive;
    real latest_negative;

    function real now();
        return $realtime * unit;
    endfunction

    // a table read between its points, its end values beyond them; an empty table gives zero
    function real interpolated(input int listed, input real value);
        real fraction;
        if (table_count[listed] == 0) return 0.0;
        if (value <= table_input[listed][0]) return table_output[listed][0];
        for (int point = 1; point < table_count[listed]; point++) begin
            if (value <= table_input[listed][point]) begin
                fraction = (value - table_input[listed][point - 1]) / (table_input[listed][point] - table_input[listed][point - 1]);
                return table_output[listed][point - 1] + fraction * (table_output[listed][point] - table_output[listed][point - 1]);
            end
        end
        return table_output[listed][table_count[listed] - 1];
    endfunction

    function real resistance_at(input real voltage);
        return interpolated(switch_table, voltage);
    endfunction

    // The input between grid points is the parabola through the last three values read. Once
    // its start has decayed, the capacitor follows level - tau * slope + tau^2 * curvature,
    // which solves the track equation exactly for that input and a fixed tau.
    function real tracked(input real start_value, input real oldest, input real previous, input real latest,
            input real from, input real to);
        real slope;
        real curvature;
        real from_level;
        real to_level;
        real middle_level;
        real time_constant;
        real from_follow;
        real to_follow;
        slope = (latest - oldest) / (2.0 * time_step);
        curvature = (latest - 2.0 * previous + oldest) / (time_step * time_step);
        from_level = previous + slope * from + curvature * from * from / 2.0;
        to_level = previous + slope * to + curvature * to * to / 2.0;
        middle_level = (from_level + to_level) / 2.0;
        time_constant = resistance_at(middle_level) * capacitance;
        from_follow = from_level - time_constant * (slope + curvature * from) + time_constant * time_constant * curvature;
        to_follow = to_level - time_constant * (slope + curvature * to) + time_constant * time_constant * curvature;
        return to_follow + (start_value - from_follow) * $exp(-(to - from) / time_constant);
    endfunction

    // track
    task start_track;
        track_begin = now();
        vcs_positive = outp;
        vcs_negative = outn;
        drive(0.0);
        track_ending = 1'b0;
        sample_taken = 1'b0;
        tracking = 1'b1;
    endtask

    // The sample is taken at the aperture of zero input, and moved along the input's slope to
    // the aperture of its own level; the aperture moves by picoseconds, where the slope is straight.
    function real slope_at(input real oldest, input real previous, input real latest, input real at);
        return (latest - oldest) / (2.0 * time_step) + (latest - 2.0 * previous + oldest) / (time_step * time_step) * at;
    endfunction

    function real aperture_at(input real level);
        return cubic(aperture_fit, level);
    endfunction

    // Each step reads the input at its end, so the step is taken from the grid point before.
    task advance;
        real grid_start;
        real from;
        real to;
        time_now = now();
        oldest_positive = previous_positive;
        oldest_negative = previous_negative;
        previous_positive = latest_positive;
        previous_negative = latest_negative;
        latest_positive = inp;
        latest_negative = inn;
        if (steps_read < 2) begin
            oldest_positive = 2.0 * previous_positive - latest_positive;
            oldest_negative = 2.0 * previous_negative - latest_negative;
        end
        steps_read++;
        if (tracking) begin
            grid_start = time_now - time_step;
            from = (track_begin > grid_start ? track_begin : grid_start) - grid_start;
            to = (track_ending && track_end < time_now ? track_end : time_now) - grid_start;
            if (to > from) begin
                vcs_positive = tracked(vcs_positive, oldest_positive, previous_positive, latest_positive, from, to);
                vcs_negative = tracked(vcs_negative, oldest_negative, previous_negative, latest_negative, from, to);
            end
            if (track_ending && track_end <= time_now) begin
                sampled_input = vcs_positive - vcs_negative;
                sampled_input = sampled_input + (aperture_at(sampled_input) - aperture_at(0.0))
                    * (slope_at(oldest_positive, previous_positive, latest_positive, to)
                    - slope_at(oldest_negative, previous_negative, latest_negative, to));
                sample_taken = 1'b1;
                tracking = 1'b0;
            end
        end
    endtask

    // hold
    function real cubic(input int fit, input real input_value);
        real level;
        level = input_value / fit_scale[fit];
        return coefficient[fit][0] + level * (coefficient[fit][1] + level * (coefficient[fit][2] + level * coefficient[fit][3]));
    endfunction

    function real transfer(input int which, input real sampled);
        return cubic(which, sampled);
    endfunction

    function real held_at(input real elapsed);
        real final_value;
        real step_size;
        real direction;
        real distance;
        real time_constant;
        real linear_limit;
        real slew_time;
        real settling_distance;
        real start_value;
        final_value = transfer(mode, sampled_input);
        start_value = hold_start[mode] * final_value;
        step_size = final_value - start_value;
        direction = step_size < 0.0 ? -1.0 : 1.0;
        distance = direction * step_size;
        time_constant = 1.0 / (2.0 * pi * bandwidth[mode] * feedback[mode]);
        linear_limit = slew[mode] * time_constant;
        slew_time = distance > linear_limit ? (distance - linear_limit) / slew[mode] : 0.0;
        settling_distance = distance > linear_limit ? linear_limit : distance;
        if (elapsed < slew_time) return start_value + direction * slew[mode] * elapsed;
        return final_value - direction * settling_distance * $exp(-(elapsed - slew_time) / time_constant);
    endfunction

    // The load keeps the previous sample, and the hold's residual after a step from it, at the
    // hold's own length, comes from the step table; a mode without one has none.
    function real step_error_at(input int which, input real step);
        return interpolated(step_table + which, step);
    endfunction

    function real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    task drive(input real difference);
        outp = vcm + difference / 2.0;
        outn = vcm - difference / 2.0;
    endtask

    // clock phases
    // The output steps to the hold-start value at phi2 rising and to the held value at phi2e
    // falling, and is not stepped through the hold in between.
    always @(negedge clk) begin
        if (tracking && !track_ending) begin
            mode = monitor === 1'b1 ? 1 : 0;
            if (!given[mode]) stop($sformatf("%s gives no %s parameters, and the clock runs in that mode", parameter_file, mode ? "monitoring." : "imaging."));
            sampling_edge = now() + clock_delay[mode];
            track_end = sampling_edge + aperture_at(0.0);
            track_ending = 1'b1;
            #(clock_delay[mode] / unit) phi1e = 1'b0;
            #(early_gap[mode] / unit) phi1 = 1'b0;
            #(early_rise_delay(mode) / unit) phi2e = 1'b1;
            #((nonoverlap_gap[mode] - early_rise_delay(mode)) / unit) phi2 = 1'b1;
            hold_begin = now();
            drive(hold_start[mode] * transfer(mode, sampled_input));
            step_residual = step_error_at(mode, sampled_input - previous_sample);
            previous_sample = sampled_input;
            settling = 1'b1;
        end
    end

    always @(posedge clk) begin
        if (settling) begin
            #(clock_delay[mode] / unit);
            if (!sample_taken) stop($sformatf("the hold ended at %g s before its sample was taken", now()));
            held = held_at(now() - hold_begin) + step_residual;
            if (noise_on) held = held + noise[mode] * gaussian();
            settling = 1'b0;
            drive(held);
            phi2e = 1'b0;
            #(early_gap[mode] / unit) phi2 = 1'b0;
            #(early_rise_delay(mode) / unit) phi1e = 1'b1;
            #((nonoverlap_gap[mode] - early_rise_delay(mode)) / unit) phi1 = 1'b1;
            start_track;
        end
    end

    // The early phase rises an early gap ahead of its main phase, but not before the other phase has fallen.
    function real early_rise_delay(input int which);
        return nonoverlap_gap[which] > early_gap[which] ? nonoverlap_gap[which] - early_gap[which] : 0.0;
    endfunction

    // parameter file
    function int mode_name(input int which, input int offset);
        return shared_count + which * per_mode_count + offset;
    endfunction

    function string where(input int line_number);
        return $sformatf("%s line %0d", parameter_file, line_number);
    endfunction

    task stop(input string message);
        $fatal(1, "sampler_model: %s", message);
    endtask

    task name_parameters;
        string prefix;
        name[capacitance_name] = "capacitance_f";
        name[switch_input_name] = "switch_input_v";
        name[switch_resistance_name] = "switch_resistance_ohm";
        name[aperture_name] = "aperture_s";
        name[aperture_input_name] = "aperture_input_v";
        for (int which = 0; which < 2; which++) begin
            prefix = which == 0 ? "imaging." : "monitoring.";
            name[mode_name(which, transfer_input_name)] = {prefix, "transfer_input_v"};
            name[mode_name(which, transfer_held_name)] = {prefix, "transfer_held_v"};
            name[mode_name(which, bandwidth_name)] = {prefix, "bandwidth_hz"};
            name[mode_name(which, feedback_name)] = {prefix, "feedback"};
            name[mode_name(which, slew_name)] = {prefix, "slew_v_per_s"};
            name[mode_name(which, hold_start_name)] = {prefix, "hold_start_fraction"};
            name[mode_name(which, noise_name)] = {prefix, "noise_v"};
            name[mode_name(which, early_gap_name)] = {prefix, "early_gap_s"};
            name[mode_name(which, nonoverlap_gap_name)] = {prefix, "nonoverlap_gap_s"};
            name[mode_name(which, clock_delay_name)] = {prefix, "clock_delay_s"};
            name[mode_name(which, step_name)] = {prefix, "step_v"};
            name[mode_name(which, step_error_name)] = {prefix, "step_error_v"};
        end
    endtask

    function int name_index(input string text);
        for (int index = 0; index < name_count; index++) begin
            if (name[index] == text) begin
                return index;
            end
        end
        return -1;
    endfunction

    function bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function bit is_number(input string text);
        int position;
        int digits;
        position = 0;
        digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            digits = 0;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0) return 1'b0;
        end
        return position == text.len();
    endfunction

    // Icarus reads "\r" as a plain r, so the control characters are given by code.
    localparam byte tab = 8'd9;
    localparam byte line_feed = 8'd10;
    localparam byte carriage_return = 8'd13;

    task split_words(input string line, input int line_number);
        int first;
        int length;
        bit blank;
        bit comment;
        word_count = 0;
        first = -1;
        length = line.len();
        comment = 1'b0;
        for (int position = 0; position <= length && !comment; position++) begin
            blank = position == length || line[position] == " " || line[position] == tab
                || line[position] == line_feed || line[position] == carriage_return || line[position] == "#";
            if (!blank && first < 0) first = position;
            if (blank && first >= 0) begin
                if (word_count > most_values) stop($sformatf("%s: more than %0d values", where(line_number), most_values));
                word[word_count] = line.substr(first, position - 1);
                word_count++;
                first = -1;
            end
            if (position < length && line[position] == "#") comment = 1'b1;
        end
    endtask

    task read_file;
        integer file;
        int line_number;
        string line;
        for (int index = 0; index < name_count; index++) begin
            stored_count[index] = 0;
            stored_line[index] = 0;
        end
        if (!$value$plusargs("parameters=%s", parameter_file)) stop("no parameter file, give +parameters=PATH");
        file = $fopen(parameter_file, "r");
        if (file == 0) stop($sformatf("can't open the parameter file %s", parameter_file));
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            split_words(line, line_number);
            if (word_count > 0) read_line(line_number);
        end
        $fclose(file);
    endtask

    task read_line(input int line_number);
        int index;
        string text;
        begin
            index = name_index(word[0]);
            if (index < 0) stop($sformatf("%s: unknown name '%s'", where(line_number), word[0]));
            if (stored_line[index] != 0) begin
                stop($sformatf("%s: %s is given again, first on line %0d", where(line_number), word[0], stored_line[index]));
            end
            if (word_count == 1) stop($sformatf("%s: %s has no value", where(line_number), word[0]));
            for (int position = 1; position < word_count; position++) begin
                text = word[position];
                if (!is_number(text)) stop($sformatf("%s: '%s' is not a number", where(line_number), text));
                stored[index][position - 1] = text.atoreal();
            end
            stored_count[index] = word_count - 1;
            stored_line[index] = line_number;
        end
    endtask

    // A mode may be left out whole; one given in part is an error, and a clock in a mode that
    // was left out stops the model.
    function bit mode_given(input int which);
        for (int offset = 0; offset < per_mode_count; offset++) begin
            if (stored_line[mode_name(which, offset)] != 0) return 1'b1;
        end
        return 1'b0;
    endfunction

    function bit is_step_name(input int index);
        return index == mode_name(0, step_name) || index == mode_name(0, step_error_name)
            || index == mode_name(1, step_name) || index == mode_name(1, step_error_name);
    endfunction

    function bit name_needed(input int index);
        if (index == aperture_input_name || is_step_name(index)) return 1'b0;
        if (index < shared_count) return 1'b1;
        return given[(index - shared_count) / per_mode_count];
    endfunction

    task require_names;
        for (int which = 0; which < 2; which++) given[which] = mode_given(which);
        if (!given[0] && !given[1]) stop($sformatf("%s: gives neither the imaging. nor the monitoring. parameters", parameter_file));
        for (int index = 0; index < name_count; index++) begin
            if (name_needed(index)) begin
                if (stored_line[index] == 0) stop($sformatf("%s: no line gives %s", parameter_file, name[index]));
                if (index != switch_input_name && index != switch_resistance_name && index != aperture_name
                        && index != mode_name(0, transfer_input_name) && index != mode_name(0, transfer_held_name)
                        && index != mode_name(1, transfer_input_name) && index != mode_name(1, transfer_held_name)
                        && stored_count[index] != 1) begin
                    stop($sformatf("%s: %s takes one value, not %0d", where(stored_line[index]), name[index], stored_count[index]));
                end
            end
        end
    endtask

    task require_pair(input int inputs, input int outputs, input int least);
        int later;
        later = stored_line[inputs] > stored_line[outputs] ? stored_line[inputs] : stored_line[outputs];
        if (stored_count[inputs] != stored_count[outputs]) begin
            stop($sformatf("%s: %s has %0d values and %s has %0d", where(later),
                name[inputs], stored_count[inputs], name[outputs], stored_count[outputs]));
        end
        if (stored_count[inputs] < least) begin
            stop($sformatf("%s: %s has %0d points, fewer than %0d", where(later), name[inputs], stored_count[inputs], least));
        end
    endtask

    task require_above(input int index, input real least, input bit allow_equal);
        for (int position = 0; position < stored_count[index]; position++) begin
            if (stored[index][position] < least || (!allow_equal && stored[index][position] == least)) begin
                stop($sformatf("%s: %s must be %s %g, not %g", where(stored_line[index]), name[index],
                    allow_equal ? "at least" : "above", least, stored[index][position]));
            end
        end
    endtask

    task sort_pair(input int inputs, input int outputs);
        real input_value;
        real output_value;
        int position;
        for (int next = 1; next < stored_count[inputs]; next++) begin
            input_value = stored[inputs][next];
            output_value = stored[outputs][next];
            position = next;
            while (position > 0 && stored[inputs][position - 1] > input_value) begin
                stored[inputs][position] = stored[inputs][position - 1];
                stored[outputs][position] = stored[outputs][position - 1];
                position--;
            end
            stored[inputs][position] = input_value;
            stored[outputs][position] = output_value;
        end
    endtask

    function real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // least-squares cubic through a table, in the input scaled by its largest level
    task fit_cubic(input int fit, input int inputs, input int outputs);
        int count;
        real scale;
        int pivot;
        real level;
        real power;
        real largest;
        real factor;
        real swap;
        real system [0:3][0:4];
        count = stored_count[inputs];
        scale = 0.0;
        for (int point = 0; point < count; point++) begin
            if (magnitude(stored[inputs][point]) > scale) scale = magnitude(stored[inputs][point]);
        end
        if (scale == 0.0) stop($sformatf("%s: %s holds only zeros", where(stored_line[inputs]), name[inputs]));
        for (int row = 0; row < 4; row++) begin
            for (int column = 0; column < 5; column++) system[row][column] = 0.0;
        end
        for (int point = 0; point < count; point++) begin
            level = stored[inputs][point] / scale;
            for (int row = 0; row < 4; row++) begin
                for (int column = 0; column < 4; column++) begin
                    power = 1.0;
                    for (int exponent = 0; exponent < row + column; exponent++) power = power * level;
                    system[row][column] += power;
                end
                power = 1.0;
                for (int exponent = 0; exponent < row; exponent++) power = power * level;
                system[row][4] += power * stored[outputs][point];
            end
        end
        largest = system[0][0];
        for (int row = 0; row < 4; row++) begin
            pivot = row;
            for (int below = row + 1; below < 4; below++) begin
                if (magnitude(system[below][row]) > magnitude(system[pivot][row])) pivot = below;
            end
            if (magnitude(system[pivot][row]) <= 1.0e-12 * largest) begin
                stop($sformatf("%s: %s can't fit a cubic, it needs four or more distinct levels",
                    where(stored_line[inputs]), name[inputs]));
            end
            for (int column = 0; column < 5; column++) begin
                swap = system[row][column];
                system[row][column] = system[pivot][column];
                system[pivot][column] = swap;
            end
            for (int below = row + 1; below < 4; below++) begin
                factor = system[below][row] / system[row][row];
                for (int column = row; column < 5; column++) system[below][column] -= factor * system[row][column];
            end
        end
        for (int row = 3; row >= 0; row--) begin
            coefficient[fit][row] = system[row][4];
            for (int column = row + 1; column < 4; column++) begin
                coefficient[fit][row] -= system[row][column] * coefficient[fit][column];
            end
            coefficient[fit][row] = coefficient[fit][row] / system[row][row];
        end
        fit_scale[fit] = scale;
    endtask

    // One aperture serves every level, or a table of five or more levels gives its cubic.
    task fit_aperture;
        if (stored_line[aperture_input_name] == 0) begin
            if (stored_count[aperture_name] != 1) begin
                stop($sformatf("%s: %s takes one value without %s, not %0d", where(stored_line[aperture_name]),
                    name[aperture_name], name[aperture_input_name], stored_count[aperture_name]));
            end
            fit_scale[aperture_fit] = 1.0;
            coefficient[aperture_fit][0] = stored[aperture_name][0];
            for (int power = 1; power < 4; power++) coefficient[aperture_fit][power] = 0.0;
        end else begin
            require_pair(aperture_input_name, aperture_name, 5);
            fit_cubic(aperture_fit, aperture_input_name, aperture_name);
        end
    endtask

    task read_parameters;
        name_parameters;
        read_file;
        require_names;
        require_pair(switch_input_name, switch_resistance_name, 2);
        require_above(capacitance_name, 0.0, 1'b0);
        require_above(switch_resistance_name, 0.0, 1'b0);
        for (int which = 0; which < 2; which++) begin
            if (given[which]) begin
                require_pair(mode_name(which, transfer_input_name), mode_name(which, transfer_held_name), 4);
                require_above(mode_name(which, bandwidth_name), 0.0, 1'b0);
                require_above(mode_name(which, feedback_name), 0.0, 1'b0);
                require_above(mode_name(which, slew_name), 0.0, 1'b0);
                require_above(mode_name(which, noise_name), 0.0, 1'b1);
                require_above(mode_name(which, early_gap_name), 0.0, 1'b1);
                require_above(mode_name(which, nonoverlap_gap_name), 0.0, 1'b1);
            end
        end

        load_table(switch_table, switch_input_name, switch_resistance_name);
        capacitance = stored[capacitance_name][0];
        fit_aperture;

        for (int which = 0; which < 2; which++) begin
            if (given[which]) begin
                sort_pair(mode_name(which, transfer_input_name), mode_name(which, transfer_held_name));
                fit_cubic(which, mode_name(which, transfer_input_name), mode_name(which, transfer_held_name));
                require_above(mode_name(which, clock_delay_name), -aperture_at(0.0), 1'b1);
                bandwidth[which] = stored[mode_name(which, bandwidth_name)][0];
                feedback[which] = stored[mode_name(which, feedback_name)][0];
                slew[which] = stored[mode_name(which, slew_name)][0];
                hold_start[which] = stored[mode_name(which, hold_start_name)][0];
                noise[which] = stored[mode_name(which, noise_name)][0];
                early_gap[which] = stored[mode_name(which, early_gap_name)][0];
                nonoverlap_gap[which] = stored[mode_name(which, nonoverlap_gap_name)][0];
                clock_delay[which] = stored[mode_name(which, clock_delay_name)][0];
                read_steps(which);
            end
        end
    endtask

    task read_steps(input int which);
        int steps;
        int errors;
        steps = mode_name(which, step_name);
        errors = mode_name(which, step_error_name);
        table_count[step_table + which] = 0;
        if (stored_line[steps] == 0 && stored_line[errors] == 0) return;
        if (stored_line[steps] == 0 || stored_line[errors] == 0) begin
            stop($sformatf("%s: %s and %s are given together or not at all", parameter_file, name[steps], name[errors]));
        end
        require_pair(steps, errors, 2);
        load_table(step_table + which, steps, errors);
    endtask

    task load_table(input int listed, input int inputs, input int outputs);
        sort_pair(inputs, outputs);
        table_count[listed] = stored_count[inputs];
        for (int point = 0; point < table_count[listed]; point++) begin
            table_input[listed][point] = stored[inputs][point];
            table_output[listed][point] = stored[outputs][point];
            if (point > 0 && table_input[listed][point] == table_input[listed][point - 1]) begin
                stop($sformatf("%s: %s repeats %g", where(stored_line[inputs]), name[inputs], table_input[listed][point]));
            end
        end
    endtask

    initial begin
        int noise_setting;
        read_parameters;
        if ($value$plusargs("noise=%d", noise_setting)) noise_on = noise_setting != 0;
        void'($value$plusargs("seed=%d", seed));
        phi1 = 1'b1;
        phi1e = 1'b1;
        phi2 = 1'b0;
        phi2e = 1'b0;
        #0;
        drive(0.0);
        start_track;
        latest_positive = inp;
        latest_negative = inn;
        steps_read = 1;

        // The bench drives the input on the same grid, and #0 lets it do so first.
        forever begin
            #(time_step / unit);
            #0;
            advance;
        end
    end

endmodule
