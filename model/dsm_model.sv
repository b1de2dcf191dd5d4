// Real-number model of the modulator around the RTL loop logic, with every state in full-scale units.
// Each block acts once at the end of its phase: the sampler holds at the fall of PH1, integrator 1
// integrates at the fall of PH2 and resets in phi1, integrator 2 integrates the step of integrator 1's
// output at the fall of PH1 and resets in phi2, and the comparator decides at the rise of PHC.
// The block figures (gain, leak, curvature, settling residues, offset, noise) come from the parameter
// file named by +params=FILE.
module dsm_model (
    input  logic        CLK,
    input  logic        PH1,
    input  logic        PH1B,
    input  logic        PH2,
    input  logic        PHC,
    input  logic        RST_N,
    input  logic [63:0] XIN,
    output logic        D,
    output logic        BIT
);

    // parameter file layout, in the order of the file's fields
    localparam int SETTLE_POINTS = 5;
    localparam int VALUES = 40;
    localparam int FULL_SCALE_V = 0;
    localparam int SAMPLER_GAIN = 1;
    localparam int SAMPLER_CUBIC = 2;
    localparam int SAMPLER_OFFSET = 3;
    localparam int INT1_INPUT_GAIN = 4;
    localparam int INT1_DAC_GAIN = 5;
    localparam int INT1_LEAK = 6;
    localparam int INT1_CUBIC = 7;
    localparam int INT2_INPUT_GAIN = 8;
    localparam int INT2_DAC_GAIN = 9;
    localparam int INT2_LEAK = 10;
    localparam int INT2_CUBIC = 11;
    localparam int SETTLE_STEPS = 12;
    localparam int INT1_RESIDUE_INTEGRATE = 17;
    localparam int INT1_RESIDUE_RESET = 22;
    localparam int INT2_RESIDUE_INTEGRATE = 27;
    localparam int INT2_RESIDUE_RESET = 32;
    localparam int COMPARATOR_OFFSET = 37;
    localparam int COMPARATOR_HYSTERESIS = 38;
    localparam int NOISE_UVRMS = 39;

    real value [VALUES];

    function automatic int field_count(input int first);
        if (first == SETTLE_STEPS || first == INT1_RESIDUE_INTEGRATE || first == INT1_RESIDUE_RESET ||
            first == INT2_RESIDUE_INTEGRATE || first == INT2_RESIDUE_RESET)
            return SETTLE_POINTS;
        return 1;
    endfunction

    function automatic string field_name(input int first);
        case (first)
            FULL_SCALE_V:           return "full_scale_v";
            SAMPLER_GAIN:           return "sampler_gain";
            SAMPLER_CUBIC:          return "sampler_cubic";
            SAMPLER_OFFSET:         return "sampler_offset";
            INT1_INPUT_GAIN:        return "int1_input_gain";
            INT1_DAC_GAIN:          return "int1_dac_gain";
            INT1_LEAK:              return "int1_leak";
            INT1_CUBIC:             return "int1_cubic";
            INT2_INPUT_GAIN:        return "int2_input_gain";
            INT2_DAC_GAIN:          return "int2_dac_gain";
            INT2_LEAK:              return "int2_leak";
            INT2_CUBIC:             return "int2_cubic";
            SETTLE_STEPS:           return "settle_steps";
            INT1_RESIDUE_INTEGRATE: return "int1_residue_integrate";
            INT1_RESIDUE_RESET:     return "int1_residue_reset";
            INT2_RESIDUE_INTEGRATE: return "int2_residue_integrate";
            INT2_RESIDUE_RESET:     return "int2_residue_reset";
            COMPARATOR_OFFSET:      return "comparator_offset";
            COMPARATOR_HYSTERESIS:  return "comparator_hysteresis";
            NOISE_UVRMS:            return "noise_uvrms";
            default:                return "";
        endcase
    endfunction

    function automatic int field_first(input string name);
        for (int first = 0; first < VALUES; first += field_count(first))
            if (field_name(first) == name) return first;
        return -1;
    endfunction

    // text helpers
    function automatic bit is_space(input byte c);
        return c == " " || c == "\t" || c == "\n" || c == "\r";
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic string trim(input string text);
        int first = 0;
        int last = text.len() - 1;
        while (first <= last && is_space(text[first])) first++;
        while (last >= first && is_space(text[last])) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    // A decimal number with an optional sign and exponent. NaN, infinity and trailing text are
    // refused here, because atoreal() reads only the leading part of a word.
    function automatic bit is_number(input string text);
        int i = 0;
        int digits = 0;
        int n = text.len();
        if (i < n && (text[i] == "+" || text[i] == "-")) i++;
        while (i < n && is_digit(text[i])) begin i++; digits++; end
        if (i < n && text[i] == ".") begin
            i++;
            while (i < n && is_digit(text[i])) begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < n && (text[i] == "e" || text[i] == "E")) begin
            i++;
            digits = 0;
            if (i < n && (text[i] == "+" || text[i] == "-")) i++;
            while (i < n && is_digit(text[i])) begin i++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return i == n;
    endfunction

    // parameter file
    string params_path;
    bit    noise_on = 1'b1;
    logic [63:0] random_state;

    initial begin : read_parameters
        int    fd;
        int    number;
        int    seed;
        int    first;
        int    count;
        int    start;
        int    i;
        int    equals;
        bit    seen [VALUES];
        string line;
        string text;
        string name;
        string rest;
        string word;
        real   number_value;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "dsm_model: no parameter file, give +params=FILE");
        if ($value$plusargs("noise=%s", word)) begin
            if (word != "0" && word != "1") $fatal(1, "dsm_model: +noise=%s, expected 0 or 1", word);
            noise_on = word == "1";
        end
        seed = 1;
        if ($value$plusargs("seed=%s", word)) begin
            if (!is_number(word) || word.atoreal() != real'(word.atoi()))
                $fatal(1, "dsm_model: +seed=%s is not a whole number", word);
            seed = word.atoi();
        end
        // One round of the generator on the seed, so that nearby seeds start far apart
        random_state = 64'(seed);
        random_state = next_random();

        fd = $fopen(params_path, "r");
        if (fd == 0) $fatal(1, "dsm_model: cannot open parameter file %s", params_path);
        for (i = 0; i < VALUES; i++) seen[i] = 1'b0;
        number = 0;
        while ($fgets(line, fd) != 0) begin
            number++;
            text = line;
            for (i = 0; i < text.len(); i++)
                if (text[i] == "#") begin
                    if (i == 0) text = "";
                    else text = text.substr(0, i - 1);
                    break;
                end
            text = trim(text);
            if (text.len() == 0) continue;

            equals = -1;
            for (i = 0; i < text.len(); i++)
                if (text[i] == "=") begin
                    equals = i;
                    break;
                end
            if (equals < 1 || equals == text.len() - 1)
                $fatal(1, "dsm_model: %s:%0d: expected 'name = value', got '%s'", params_path, number, text);
            name = trim(text.substr(0, equals - 1));
            rest = text.substr(equals + 1, text.len() - 1);
            first = field_first(name);
            if (first < 0)
                $fatal(1, "dsm_model: %s:%0d: unknown name '%s'", params_path, number, name);
            if (seen[first])
                $fatal(1, "dsm_model: %s:%0d: %s given twice", params_path, number, name);

            count = 0;
            i = 0;
            while (i < rest.len()) begin
                while (i < rest.len() && is_space(rest[i])) i++;
                if (i >= rest.len()) break;
                start = i;
                while (i < rest.len() && !is_space(rest[i])) i++;
                word = rest.substr(start, i - 1);
                if (!is_number(word))
                    $fatal(1, "dsm_model: %s:%0d: %s: '%s' is not a number", params_path, number, name, word);
                if (count < field_count(first)) begin
                    number_value = word.atoreal();
                    if (number_value - number_value != 0.0)
                        $fatal(1, "dsm_model: %s:%0d: %s: %s is out of range", params_path, number, name, word);
                    value[first + count] = number_value;
                end
                count++;
            end
            if (count != field_count(first))
                $fatal(1, "dsm_model: %s:%0d: %s takes %0d values, not %0d", params_path, number, name,
                       field_count(first), count);
            seen[first] = 1'b1;
        end
        $fclose(fd);

        for (first = 0; first < VALUES; first += field_count(first))
            if (!seen[first]) $fatal(1, "dsm_model: %s: missing %s", params_path, field_name(first));
        for (i = 1; i < SETTLE_POINTS; i++)
            if (!(value[SETTLE_STEPS + i] > value[SETTLE_STEPS + i - 1]))
                $fatal(1, "dsm_model: %s: settle_steps must rise", params_path);
        if (!(value[SETTLE_STEPS] > 0.0))
            $fatal(1, "dsm_model: %s: settle_steps must be positive", params_path);
        if (!(value[FULL_SCALE_V] > 0.0))
            $fatal(1, "dsm_model: %s: full_scale_v must be positive", params_path);
        if (value[NOISE_UVRMS] < 0.0 || value[COMPARATOR_HYSTERESIS] < 0.0)
            $fatal(1, "dsm_model: %s: noise_uvrms and comparator_hysteresis must not be negative", params_path);
    end

    // Residue of a settling step of the given size, from the curve whose values start at index curve.
    // Linear in |step| between the settle_steps and held beyond both ends.
    function automatic real residue(input int curve, input real step);
        real size = step < 0.0 ? -step : step;
        real low;
        real high;
        if (size <= value[SETTLE_STEPS]) return value[curve];
        for (int k = 1; k < SETTLE_POINTS; k++) begin
            low = value[SETTLE_STEPS + k - 1];
            high = value[SETTLE_STEPS + k];
            if (size <= high)
                return value[curve + k - 1] + (size - low) / (high - low) * (value[curve + k] - value[curve + k - 1]);
        end
        return value[curve + SETTLE_POINTS - 1];
    endfunction

    // Gaussian samples, splitmix64 and Box-Muller, identical in every simulator for one seed
    function automatic logic [63:0] next_random();
        logic [63:0] z;
        random_state = random_state + 64'h9E37_79B9_7F4A_7C15;
        z = random_state;
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        return z ^ (z >> 31);
    endfunction

    function automatic real gaussian();
        real uniform1 = (real'(next_random() >> 11) + 1.0) * 2.0 ** -53;
        real uniform2 = real'(next_random() >> 11) * 2.0 ** -53;
        return $sqrt(-2.0 * $ln(uniform1)) * $cos(6.283185307179586 * uniform2);
    endfunction

    // loop logic
    logic dac1pb, dac1nb, dac2pb, dac2nb, rsti, rstc;

    dsm_logic logic_core (
        .D(D), .PH1(PH1), .PH1B(PH1B), .PH2(PH2), .CLK(CLK), .RST_N(RST_N),
        .DAC1PB(dac1pb), .DAC1NB(dac1nb), .DAC2PB(dac2pb), .DAC2NB(dac2nb),
        .RSTI(rsti), .RSTC(rstc), .BIT(BIT)
    );

    // DAC sides that apply in each phase
    // The P side applies for y = -1 and the N side for y = +1. A latch that closes with the phase
    // holds them, because the controls rise in the same time step as the phase falls and the
    // integrators act on that edge.
    logic dac1p_on, dac1n_on, dac2p_on, dac2n_on;

    always_latch
        if (PH2) begin
            dac1p_on = ~dac1pb;
            dac1n_on = ~dac1nb;
        end

    always_latch
        if (PH1) begin
            dac2p_on = ~dac2pb;
            dac2n_on = ~dac2nb;
        end

    // sampler
    // Tracks the input in phi1, Cs1 takes the tracked level at the fall of PH1.
    real q;

    always @(negedge PH1) begin : sampler
        real x;
        x = $bitstoreal(XIN);
        if (noise_on && value[NOISE_UVRMS] > 0.0)
            x = x + gaussian() * value[NOISE_UVRMS] * 1.0e-6 * $sqrt(128.0) / value[FULL_SCALE_V];
        q <= value[SAMPLER_OFFSET] + value[SAMPLER_GAIN] * x + value[SAMPLER_CUBIC] * x * x * x;
    end

    // integrator 1
    // Integrates Cs1's charge and DAC1 in phi2. In phi1 it resets, and Ci1 keeps v1.
    real v1, u1;

    always @(negedge PH2 or posedge rsti) begin : integrator1
        real step;
        real linear;
        if (rsti) begin
            v1 <= 0.0;
            u1 <= 0.0;
        end else begin
            step = value[INT1_INPUT_GAIN] * q
                 - value[INT1_DAC_GAIN] * (real'(dac1n_on) - real'(dac1p_on));
            linear = (1.0 - value[INT1_LEAK]) * v1 + step * (1.0 - residue(INT1_RESIDUE_INTEGRATE, step));
            v1 <= linear;
            u1 <= linear + value[INT1_CUBIC] * linear * linear * linear;
        end
    end

    // integrator 2
    // Cs2 took u1 during phi2. In phi1 integrator 1's output falls to its reset level, short of
    // it by the reset residue, and integrator 2 integrates that step with DAC2. Its own reset
    // residue (int2_residue_reset) reaches nothing here, because the comparator decides after phi1.
    real v2, u2;

    always @(negedge PH1 or posedge rsti) begin : integrator2
        real seen;
        real step;
        real linear;
        if (rsti) begin
            v2 <= 0.0;
            u2 <= 0.0;
        end else begin
            seen = u1 * (1.0 - residue(INT1_RESIDUE_RESET, u1));
            step = value[INT2_INPUT_GAIN] * seen
                 - value[INT2_DAC_GAIN] * (real'(dac2n_on) - real'(dac2p_on));
            linear = (1.0 - value[INT2_LEAK]) * v2 + step * (1.0 - residue(INT2_RESIDUE_INTEGRATE, step));
            v2 <= linear;
            u2 <= linear + value[INT2_CUBIC] * linear * linear * linear;
        end
    end

    // comparator and SR latch
    // RSTC holds the latch at y = -1. Equality decides +1, as in the loop equations.
    logic decision = 1'b0;

    always @(posedge PHC or posedge rstc) begin : comparator
        real threshold;
        if (rstc) decision <= 1'b0;
        else begin
            threshold = value[COMPARATOR_OFFSET] - 0.5 * value[COMPARATOR_HYSTERESIS] * (decision ? 1.0 : -1.0);
            decision <= u2 >= threshold;
        end
    end

    assign D = decision;

endmodule
