// Self-checking bench of the calibration logic on the decisions of the search curve.
`timescale 1ns / 1ps

module sadrim_cal_tb;

    localparam real REF_PERIOD = 2.0;        // 500 MHz
    localparam int  CODES = 32;
    localparam int  WAIT_CLOCKS = 12;
    localparam int  STEP_CLOCKS = 5;
    localparam int  STEPS = 5;
    localparam int  HOLD_CLOCKS = 20;        // checked after DONE
    localparam int  SEARCH_EDGE = WAIT_CLOCKS + 1;
    localparam int  DONE_EDGE = SEARCH_EDGE + STEPS * STEP_CLOCKS;
    localparam int  LAST_EDGE = DONE_EDGE + HOLD_CLOCKS;
    localparam int  RANDOM_DIES = 50;
    localparam int  WAKES_PER_DIE = 2;
    localparam real POWER_DOWN = 20.0;       // ns with RSTN low
    localparam int  TIMEOUT = 200_000;       // ns

    logic       REF = 1'b0;
    logic       CKCAL, RSTN, DEC;
    logic [4:0] CODE;
    logic       RESEN, CMPEN, DONE;

    sadrim_cal dut (
        .CKCAL(CKCAL),
        .RSTN (RSTN),
        .DEC  (DEC),
        .CODE (CODE),
        .RESEN(RESEN),
        .CMPEN(CMPEN),
        .DONE (DONE)
    );

    int code_offset;

    // SEARCH CURVE
    real curve [0:CODES-1];  // B - A at each code, mV
    real offset_mean, offset_sigma, noise_sigma;

    // $sscanf takes the leading number of a token, so each character is checked as well.
    function automatic real number(input string text, input string what);
        real value;
        bit  plain;
        plain = text.len() > 0;
        for (int i = 0; i < text.len(); i++) begin
            if (!((text[i] >= "0" && text[i] <= "9") || text[i] == "+" || text[i] == "-" || text[i] == "."
                  || text[i] == "e" || text[i] == "E")) plain = 1'b0;
        end
        if (!plain || $sscanf(text, "%f", value) != 1) begin
            $display("curve: %s is not a number (%s)", what, text);
            $finish;
        end
        return value;
    endfunction

    // Lines starting with # are comments; every other line is a key and its values.
    task automatic read_curve(input string path);
        int file, fields, n, codes_read, extras_read;
        string line, key, first, second, rest;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("curve: cannot open %s", path);
            $finish;
        end
        codes_read = 0;
        extras_read = 0;
        while ($fgets(line, file) != 0) begin
            key = "";
            first = "";
            second = "";
            rest = "";
            fields = $sscanf(line, "%s %s %s %s", key, first, second, rest);
            if (fields <= 0 || key.substr(0, 0) == "#") continue;

            if (key == "code" && fields == 3 && codes_read < CODES) begin
                if ($sscanf(first, "%d", n) != 1 || n != codes_read) begin
                    $display("curve: code %0d expected, line %s", codes_read, line);
                    $finish;
                end
                curve[n] = number(second, "B - A");
                codes_read++;
            end else if (codes_read == CODES && fields == 2 && key == "offset_mean_mV" && extras_read == 0) begin
                offset_mean = number(first, key);
                extras_read++;
            end else if (fields == 2 && key == "offset_sigma_mV" && extras_read == 1) begin
                offset_sigma = number(first, key);
                extras_read++;
            end else if (fields == 2 && key == "noise_sigma_mV" && extras_read == 2) begin
                noise_sigma = number(first, key);
                extras_read++;
            end else begin
                $display("curve: unexpected line %s", line);
                $finish;
            end
        end
        $fclose(file);
        if (codes_read != CODES || extras_read != 3 || offset_sigma < 0.0 || noise_sigma < 0.0) begin
            $display("curve: %0d codes and %0d of the three spreads read from %s", codes_read, extras_read, path);
            $finish;
        end
    endtask

    // TIMING BLOCK
    // CKCAL is REF gated by an enable latched while REF is low, so it never carries a
    // short pulse; it stops in power-down and in run mode, as on the chip.
    logic clock_enable = 1'b0;

    always #(REF_PERIOD / 2) REF = ~REF;

    always @(REF or RSTN or RESEN or CMPEN) begin
        if (!REF) clock_enable = RSTN === 1'b1 && !(RESEN === 1'b1 && CMPEN === 1'b0);
    end

    assign CKCAL = REF & clock_enable;

    // COMPARATOR
    // Each rising REF edge in the search strobes once, after the S3 pulse set by the
    // code, and the latch takes longer to resolve a small input. DEC so lands between
    // 0.5 and 1.3 ns after the edge, away from every logic clock edge.
    int  offset_seed = 17;
    int  noise_seed = 29;
    int  phase_seed = 41;
    real die_offset;            // mV, one die
    real held_noise = 0.0;      // mV, noise of the decision on DEC
    int  decisions = 0;

    function automatic real line_delay(input int code);
        return 0.25 + 0.45 * code / (CODES - 1);
    endfunction

    function automatic real resolve_delay(input real input_mv);
        real size;
        size = input_mv < 0.0 ? -input_mv : input_mv;
        if (size < 1e-3) size = 1e-3;
        return 0.06 + 0.02 * $ln(900.0 / size);
    endfunction

    initial DEC = 1'b0;

    always @(posedge REF) begin : strobe
        int  code;
        real noise, input_mv;

        #0.15;
        if (CMPEN === 1'b1) begin
            if ($isunknown(CODE)) begin
                #(line_delay(CODES - 1));
                DEC = 1'bx;
            end else begin
                code = CODE;
                noise = $dist_normal(noise_seed, 0, $rtoi(noise_sigma * 1000.0)) / 1000.0;
                input_mv = curve[code] + die_offset + noise;
                #(line_delay(code) + 0.03 + resolve_delay(input_mv));
                DEC = input_mv > 0.0;
                held_noise = noise;
                decisions++;
            end
        end else begin
            #0.2 DEC = 1'b0;
        end
    end

    // OUTPUT EVENTS
    int control_events = 0;
    int code_events = 0;

    always @(RESEN or CMPEN or DONE) control_events++;
    always @(CODE) code_events++;

    // CHECKS
    int failures = 0;
    int checks = 0;
    int wakes = 0;
    bit reached [0:CODES-1];

    task automatic check(input bit ok, input string label, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL wake %0d, %s at %.2f ns: %s", wakes, label, $realtime, detail);
        end
    endtask

    // Samples of one wake, taken 50 ps after each logic clock edge, and the event
    // counts 50 ps before each edge. Edge 0 is the release of RSTN.
    logic [4:0] code_at [0:LAST_EDGE];
    logic [2:0] control_at [0:LAST_EDGE];  // RESEN, CMPEN, DONE
    int         control_after [0:LAST_EDGE];
    int         code_after [0:LAST_EDGE];
    int         control_before [0:LAST_EDGE];
    int         code_before [0:LAST_EDGE];

    task automatic sample(input int edge_number);
        code_at[edge_number] = CODE;
        control_at[edge_number] = {RESEN, CMPEN, DONE};
        control_after[edge_number] = control_events;
        code_after[edge_number] = code_events;
    endtask

    // The logic clock is CKCAL divided by two from its first edge after the release,
    // so logic edge n is REF edge 2n - 1. The bench counts REF, which never stops.
    task automatic next_edge(input int edge_number);
        if (edge_number > 1) begin
            @(posedge REF);
            #(REF_PERIOD - 0.05);
        end
        control_before[edge_number] = control_events;
        code_before[edge_number] = code_events;
        @(posedge REF);
        #0.05;
        sample(edge_number);
    endtask

    function automatic string outputs(input int edge_number);
        return $sformatf("CODE=%0d RESEN=%b CMPEN=%b DONE=%b", code_at[edge_number],
                         control_at[edge_number][2], control_at[edge_number][1], control_at[edge_number][0]);
    endfunction

    // POWER-DOWN
    task automatic power_down(input string label);
        real phase;
        int  events;

        @(posedge REF);
        phase = $dist_uniform(phase_seed, 300, 1700) / 1000.0;
        #(phase) RSTN = 1'b0;

        // Checked before the next REF edge, so only an asynchronous reset passes.
        #0.2;
        events = control_events;
        check({RESEN, CMPEN, DONE} === 3'b000 && CODE === 5'd0, label,
              $sformatf("CODE=%0d RESEN=%b CMPEN=%b DONE=%b at the reset", CODE, RESEN, CMPEN, DONE));
        #(POWER_DOWN - 0.2);
        check({RESEN, CMPEN, DONE} === 3'b000 && control_events == events, {label, ", held"},
              $sformatf("RESEN=%b CMPEN=%b DONE=%b, %0d events in reset", RESEN, CMPEN, DONE, control_events - events));
    endtask

    // REFERENCE SEARCH
    // The search keeps the lower end and the width of the interval that holds the
    // null: each trial is its middle, and a high decision moves the lower end up.
    // The decision sampled is the one on DEC at the second edge before the step ends,
    // taken with the same noise at the reference's own trial code.
    function automatic bit reference_decision(input int trial);
        return curve[trial] + die_offset + held_noise > 0.0;
    endfunction

    task automatic wake(input string label, input int stop_step);
        real phase;
        int  lower, width, trial, expected, edge_number, step_start;
        bit  decision, ok;

        wakes++;
        @(posedge REF);
        phase = $dist_uniform(phase_seed, 300, 1700) / 1000.0;
        #(phase) RSTN = 1'b1;
        #0.05;
        sample(0);

        // WAIT
        ok = 1'b1;
        for (edge_number = 1; edge_number <= WAIT_CLOCKS; edge_number++) begin
            next_edge(edge_number);
            ok &= control_at[edge_number] === 3'b000;
        end
        next_edge(SEARCH_EDGE);
        ok &= control_at[0] === 3'b000 && control_before[SEARCH_EDGE] == control_after[0];
        check(ok, {label, ", wait"}, $sformatf("%s at the last wait edge, %0d events",
              outputs(WAIT_CLOCKS), control_before[SEARCH_EDGE] - control_after[0]));

        // SEARCH
        check(control_at[SEARCH_EDGE] === 3'b110 && code_at[SEARCH_EDGE] === 5'd16, {label, ", search start"},
              outputs(SEARCH_EDGE));

        lower = 0;
        width = CODES;
        for (int step = 0; step < STEPS; step++) begin
            trial = lower + width / 2;
            step_start = SEARCH_EDGE + step * STEP_CLOCKS;
            ok = 1'b1;
            for (int clock = 0; clock < STEP_CLOCKS; clock++) begin
                edge_number = step_start + clock;
                if (clock > 0) next_edge(edge_number);
                ok &= code_at[edge_number] === 5'(trial) && control_at[edge_number] === 3'b110;
                if (clock == STEP_CLOCKS - 2) decision = reference_decision(trial);
            end
            next_edge(step_start + STEP_CLOCKS);
            ok &= control_before[step_start + STEP_CLOCKS] == control_after[step_start]
                  && code_before[step_start + STEP_CLOCKS] == code_after[step_start];
            check(ok, $sformatf("%s, step %0d", label, step), $sformatf("trial %0d expected, %s at the last edge of the step",
                  trial, outputs(step_start + STEP_CLOCKS - 1)));

            if (decision) lower = trial;
            width /= 2;

            if (step == stop_step) begin
                power_down({label, ", mid-search reset"});
                return;
            end
        end

        // DONE
        reached[lower] = 1'b1;
        expected = lower < code_offset ? 0 : lower - code_offset;
        check(control_at[DONE_EDGE - 1][0] === 1'b0 && control_at[DONE_EDGE] === 3'b101, {label, ", done edge"},
              $sformatf("DONE=%b before, %s at the edge", control_at[DONE_EDGE - 1][0], outputs(DONE_EDGE)));
        check(code_at[DONE_EDGE] === 5'(expected), {label, ", code"},
              $sformatf("%0d expected (search %0d), CODE=%0d", expected, lower, code_at[DONE_EDGE]));
        $display("wake %0d: search %0d, code %0d expected, CODE=%0d", wakes, lower, expected, code_at[DONE_EDGE]);

        // HOLD
        ok = 1'b1;
        for (edge_number = DONE_EDGE + 1; edge_number <= LAST_EDGE; edge_number++) begin
            next_edge(edge_number);
            ok &= code_at[edge_number] === code_at[DONE_EDGE] && control_at[edge_number] === control_at[DONE_EDGE];
        end
        #(2 * REF_PERIOD - 0.1);
        ok &= control_events == control_after[DONE_EDGE] && code_events == code_after[DONE_EDGE];
        check(ok, {label, ", hold"}, $sformatf("%s after %0d clocks, %0d events since DONE", outputs(LAST_EDGE),
              HOLD_CLOCKS, control_events + code_events - control_after[DONE_EDGE] - code_after[DONE_EDGE]));
    endtask

    // SEQUENCE
    string curve_path;
    int    results_reached;

    initial begin
        if (!$value$plusargs("curve=%s", curve_path)) begin
            $display("curve: no +curve=FILE given");
            $finish;
        end
        read_curve(curve_path);
        $display("curve %s: B - A %.2f mV at code 0 to %.2f mV at code %0d; offset %.2f mV mean, %.2f sigma; noise %.2f sigma",
                 curve_path, curve[0], curve[CODES-1], CODES - 1, offset_mean, offset_sigma, noise_sigma);
        code_offset = dut.CODE_OFFSET;
        $display("code offset %0d", code_offset);

        RSTN = 1'b0;
        #(POWER_DOWN);

        // Reset in the search on the first die, then two full wakes of each die.
        for (int die = 0; die < RANDOM_DIES; die++) begin
            die_offset = offset_mean + $dist_normal(offset_seed, 0, $rtoi(offset_sigma * 1000.0)) / 1000.0;
            $display("die %0d: offset %.3f mV", die, die_offset);
            if (die == 0) wake("die 0, reset", 2);
            for (int again = 0; again < WAKES_PER_DIE; again++) begin
                if (die > 0 || again > 0) power_down($sformatf("die %0d, power-down", die));
                wake($sformatf("die %0d, wake %0d", die, again + 1), -1);
            end
        end

        // Directed dies put the null between two codes, or on one, to reach every
        // search result and the codes where the offset subtraction clips.
        for (int result = 0; result < CODES; result++) begin
            die_offset = result < CODES - 1 ? -(curve[result] + curve[result + 1]) / 2.0 : 20.0 - curve[result];
            power_down($sformatf("directed %0d, power-down", result));
            wake($sformatf("directed %0d, between codes", result), -1);
        end
        for (int result = 1; result < CODES; result++) begin
            die_offset = -curve[result];
            power_down($sformatf("directed %0d on the code, power-down", result));
            wake($sformatf("directed %0d, on the code", result), -1);
        end

        results_reached = 0;
        for (int code = 0; code < CODES; code++) results_reached += reached[code];
        $display("wakes = %0d", wakes);
        $display("decisions = %0d", decisions);
        $display("search_results_reached = %0d", results_reached);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("logic bench finished");
        $finish;
    end

    // WATCHDOG
    initial begin
        #(TIMEOUT);
        $display("logic bench timed out at %.1f ns", $realtime);
        $finish;
    end

endmodule
