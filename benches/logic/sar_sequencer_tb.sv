// =============================================================================
// sar_sequencer_tb.sv  Self-checking sequencer bench around the model
// =============================================================================

`timescale 1ps / 1ps

module sar_sequencer_tb;

    // =========================================================================
    // Plan timing
    // =========================================================================
    localparam int     HALF         = 3333;            // ps, 150 MHz
    localparam int     PERIOD       = 2 * HALF;
    localparam int     CONVERSION   = 15;              // cycles
    localparam int     TRACK_HALVES = 7;               // SAMPLE high from cycle 0 to 3.5
    localparam int     WAKE_CYCLES  = 32;
    localparam int     SYNC_EDGES   = 2;
    localparam int     PIN_WAIT     = 3;
    localparam int     RESTORE      = 6;               // a cycle of tracking, five steps
    localparam int     PARK_LAST    = 7;
    localparam int     WAKE_LAST    = PIN_WAIT + RESTORE + WAKE_CYCLES;
    localparam int     RESTORE_STEP = 128;             // units raised net a step, at most
    localparam int     PULSE        = 3000;            // ps, short PD pulse
    localparam int     GLITCH       = 1200;            // ps, PD pulse of the gate sweep
    localparam int     WAKE_LIMIT   = 80;              // cycles from PD falling to a DONE
    localparam longint TIME_LIMIT   = 64'd3_000_000_000;

    // =========================================================================
    // Macro and model
    // =========================================================================
    real        vinp = 0.6;
    real        vinn = 0.6;
    real        vref = 0.9;
    logic       clk;
    logic       rst_n;
    logic       pd;
    logic [9:0] dout;
    logic       done;

    sar_adc_model #(.WAKE_CYCLES(WAKE_CYCLES)) dut (
        .vinp  (vinp),
        .vinn  (vinn),
        .vref  (vref),
        .clk   (clk),
        .rst_n (rst_n),
        .pd    (pd),
        .dout  (dout),
        .done  (done)
    );

    wire       sample     = dut.sample;
    wire       cmp_clk    = dut.cmp_clk;
    wire [9:0] dac_p      = dut.dac_p;
    wire [9:0] dac_n      = dut.dac_n;
    wire       hold_en    = dut.hold_en;
    wire       rail_en    = dut.rail_en;
    wire       output_clk = dut.sequencer.output_clk;
    wire       wake_clk   = dut.sequencer.wake_clk;

    // =========================================================================
    // Decisions and weights
    // =========================================================================
    function automatic int units(input int decision);
        case (decision)
            0:       units = 240;
            1:       units = 128;
            2:       units = 64;
            3:       units = 40;
            4:       units = 16;
            5:       units = 8;
            6:       units = 8;
            7:       units = 4;
            8:       units = 2;
            9:       units = 1;
            default: units = 0;
        endcase
    endfunction

    function automatic int weight(input int decision);
        weight = (decision == 10) ? 1 : 2 * units(decision);
    endfunction

    function automatic real tolerance(input int decision);
        case (decision)
            0:       tolerance = 31.5;
            1, 2:    tolerance = 15.5;
            4, 5:    tolerance = 7.5;
            default: tolerance = 0.0;
        endcase
    endfunction

    function automatic int units_of(input logic [9:0] groups);
        units_of = 0;
        for (int k = 0; k < 10; k++) if (groups[k]) units_of += units(k);
    endfunction

    // =========================================================================
    // Failures
    // =========================================================================
    string case_name = "power_up";
    int    failures  = 0;
    int    checks    = 0;
    int    case_start;

    task automatic fail(input string message);
        failures++;
        if (failures <= 500)
            $display("FAIL %s at %0.3f ns: %s", case_name, $realtime / 1000.0, message);
    endtask

    task automatic expect_true(input bit ok, input string message);
        checks++;
        if (!ok) fail(message);
    endtask

    // counts a check whose message is formatted only when it fails
    function automatic bit counted(input bit ok, input int count = 1);
        checks  += count;
        counted  = ok;
    endfunction

    task automatic begin_case(input string name);
        case_name  = name;
        case_start = failures;
    endtask

    task automatic end_case;
        $display("case %-16s %0d failures", case_name, failures - case_start);
    endtask

    // =========================================================================
    // Clock
    // =========================================================================
    bit clock_on = 1'b0;

    always begin
        wait (clock_on);
        #(HALF);
        if (clock_on) clk = ~clk;
    end

    task automatic stop_clock(input logic level);
        @(clk);
        while (clk !== level) @(clk);
        clock_on = 1'b0;
    endtask

    task automatic start_clock;
        clock_on = 1'b1;
    endtask

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic at_time(input longint when);
        if (when > $time) #(when - $time);
    endtask

    // =========================================================================
    // Ideal quantiser with the model's gain and offset
    // =========================================================================
    // Position is the input in LSB with the offset removed; the threshold of
    // decision 0 lies at 511, and code k covers positions above k - 1 up to k.
    real lsb_v;
    real offset_v;

    task automatic read_model;
        real total;
        real unit;

        total = dut.c_dummy;
        for (int k = 0; k < 10; k++) total += dut.c_group[k];
        unit = total / 512.0;
        for (int k = 0; k < 10; k++)
            expect_true(dut.c_group[k] > units(k) * unit * (1.0 - 1e-9)
                        && dut.c_group[k] < units(k) * unit * (1.0 + 1e-9),
                        $sformatf("model group %0d is not in the nominal ratio", k));
        expect_true(dut.c_rail == 0.0, "model rail is not held at VREF");
        expect_true(!dut.noise_on, "model noise is on");

        // referred to the input through the sampling gain
        lsb_v    = unit * vref / (total + dut.c_parasitic) / dut.sample_gain;
        offset_v = (dut.offset_v - dut.sample_offset_v) / dut.sample_gain;
        $display("model lsb %0.6f mV, offset %0.3f mV", lsb_v * 1e3, offset_v * 1e3);
    endtask

    function automatic real position(input real differential);
        position = (differential - offset_v) / lsb_v + 511.0;
    endfunction

    function automatic int ideal_code(input real differential);
        real x;
        x = $ceil(position(differential));
        ideal_code = (x < 0.0) ? 0 : (x > 1023.0) ? 1023 : int'(x);
    endfunction

    // SAR with every decision ideal except one forced; forced < 0 forces none.
    function automatic int sar_code(input real x, input int forced, input bit value);
        real threshold;
        bit  decision;
        threshold = 511.0;
        sar_code  = 0;
        for (int k = 0; k <= 10; k++) begin
            decision = (x > threshold);
            if (k == forced) decision = value;
            if (decision) sar_code += weight(k);
            if (k < 10) threshold += decision ? units(k) : -units(k);
        end
    endfunction

    function automatic real threshold_at(input real x, input int decision);
        threshold_at = 511.0;
        for (int k = 0; k < decision; k++)
            threshold_at += (x > threshold_at) ? units(k) : -units(k);
    endfunction

    // =========================================================================
    // Input
    // =========================================================================
    real         applied_vd = 0.0;
    real         sweep [$];
    bit          manual_input = 1'b0;
    int unsigned draw = 32'd20240611;

    task automatic apply_position(input real x);
        applied_vd = (x - 511.0) * lsb_v + offset_v;
        vinp       = 0.6 + applied_vd / 2.0;
        vinn       = 0.6 - applied_vd / 2.0;
    endtask

    // fixed-seed draw, kept 0.1 LSB away from code edges
    function automatic real random_position();
        draw = draw * 32'd1664525 + 32'd1013904223;
        random_position = -10.0 + real'((draw >> 8) % 1043) + 0.1 + 0.8 * real'(draw % 1000) / 1000.0;
    endfunction

    // new input early in cycle 0, while SAMPLE is high
    always @(posedge done) if (!manual_input) begin
        #1000;
        if (sweep.size() > 0) apply_position(sweep.pop_front());
        else                  apply_position(random_position());
    end

    // =========================================================================
    // Plan reference of HOLD_EN and RAIL_EN (review R8, V11)
    // =========================================================================
    // Cycle-level reference from the plan: PD and RST_N open both at once;
    // park takes eight edges whatever PD does; the synchronised PD clears two
    // edges after PD falls; the pin wait and the restore follow, and RUN
    // starts after WAKE_CYCLES of recharge. After a long power-down both close
    // at the seventh rising edge after PD falls: two of the synchroniser, one
    // to leave sleep, three of pin wait and one of their own register. The
    // conversion cycle counts from 0 at the first RUN cycle, 15 a conversion.
    typedef enum int {REF_RUN, REF_PARK, REF_SLEEP, REF_WAKE} ref_mode_t;

    bit        checking = 1'b0;
    ref_mode_t ref_mode;
    int        ref_count;
    int        ref_cycle = 0;
    int        ref_release;
    logic      ref_hold;
    logic      ref_switch;
    bit        park_due;
    bit        park_ticked = 1'b0;

    always @(posedge clk) if (checking) begin : reference_step
        bit held;
        bit next_hold;

        held      = pd || !rst_n || ref_release < SYNC_EDGES;
        next_hold = !held && (ref_mode == REF_RUN || (ref_mode == REF_WAKE && ref_count >= PIN_WAIT));
        park_due  = (ref_mode == REF_PARK) && rst_n;
        ref_cycle = (ref_mode == REF_RUN && ref_cycle != CONVERSION - 1) ? ref_cycle + 1 : 0;
        case (ref_mode)
            REF_RUN:   if (held) begin ref_mode = REF_PARK; ref_count = 0; end
            REF_PARK:  if (ref_count == PARK_LAST) ref_mode = REF_SLEEP;
                       else ref_count++;
            REF_SLEEP: if (!held) begin ref_mode = REF_WAKE; ref_count = 0; end
            REF_WAKE:  if (held) begin ref_mode = REF_PARK; ref_count = 0; end
                       else if (ref_count == WAKE_LAST) ref_mode = REF_RUN;
                       else ref_count++;
        endcase
        if (!rst_n) begin ref_mode = REF_SLEEP; ref_count = 0; ref_cycle = 0; end
        ref_release = (pd || !rst_n) ? 0 : ref_release + 1;
        ref_hold    = next_hold;

        #1;
        if (!counted(park_ticked == park_due))
            fail($sformatf("park counter clock %s at a rising edge", park_ticked ? "ticked" : "idle"));
        park_ticked = 1'b0;
        if (!counted(hold_en === ref_switch && rail_en === ref_hold))
            fail($sformatf("HOLD_EN %b RAIL_EN %b after a rising edge, plan %b and %b",
                           hold_en, rail_en, ref_switch, ref_hold));
    end

    // The hold switch moves at falling edges: open from that of cycle 6 to
    // that of cycle 14 in RUN, and in wake-up closed half a cycle after the
    // header.
    always @(negedge clk) if (checking) begin : hold_switch_step
        bit held_now;

        held_now = pd || !rst_n || ref_release < SYNC_EDGES;
        if (pd || !rst_n)
            ref_switch = 1'b0;
        else if (ref_mode == REF_RUN && (ref_cycle == 6 || ref_cycle == CONVERSION - 1))
            ref_switch = !held_now && ref_cycle != 6;
        else if (ref_mode == REF_WAKE)
            ref_switch = !held_now && ref_count >= PIN_WAIT + 1;

        #1;
        if (!counted(hold_en === ref_switch && rail_en === ref_hold))
            fail($sformatf("HOLD_EN %b RAIL_EN %b after a falling edge, plan %b and %b",
                           hold_en, rail_en, ref_switch, ref_hold));
    end

    // =========================================================================
    // Conversion tracking
    // =========================================================================
    bit         conv_active   = 1'b0;
    bit         conv_whole    = 1'b0;   // previous conversion ended with its DONE
    bit         disturbed     = 1'b1;   // PD or RST_N since the last sampling instant
    int         conv_edges;
    int         conv_decisions;
    int         decision_pending = -1;
    int         late_decision    = -1;
    real        sampled_vd;
    longint     sampling_ps   = 0;
    longint     decision_edge_ps = -1;
    longint     abort_ps      = 0;
    longint     rail_rise_ps  = 0;
    longint     sample_change_ps = 0;
    longint     sample_rise_ps   = 0;
    longint     plate_step_ps = -1;
    longint     done_rise_ps  = -1;
    bit         done_due      = 1'b0;
    int         done_count    = 0;
    int         due_code;
    int         dac_code;
    int         override_code;
    bit         override_valid = 1'b0;
    bit         collect_codes  = 1'b0;
    bit         code_seen [1024];
    int         capture_ticks [11];

    always @(sample) begin
        sample_change_ps = $time;
        if (sample === 1'b1) sample_rise_ps = $time;
    end

    always @(posedge rail_en) rail_rise_ps = $time;

    // sampling instant
    always @(negedge sample) if (checking) begin
        sampled_vd = vinp - vinn;
        if (pd === 1'b0 && rst_n === 1'b1 && hold_en === 1'b1) begin
            expect_true(!conv_active, "sampling instant inside a conversion");
            expect_true(dac_p === 10'd0 && dac_n === 10'd0,
                        $sformatf("plates not all on VREFR at the sampling instant (P %b, N %b)", dac_p, dac_n));
            expect_true($time - sample_rise_ps >= TRACK_HALVES * HALF,
                        $sformatf("tracking of %0d ps, plan %0d", $time - sample_rise_ps, TRACK_HALVES * HALF));
            expect_true($time - rail_rise_ps >= (RESTORE - 1 + WAKE_CYCLES) * PERIOD,
                        "sampling before the wake-up recharge ended");
            if (!disturbed && conv_whole)
                expect_true($time - sampling_ps == CONVERSION * PERIOD,
                            $sformatf("sampling instants %0d ps apart", $time - sampling_ps));
            conv_active      = 1'b1;
            conv_whole       = 1'b0;
            for (int k = 0; k <= 10; k++) capture_ticks[k] = 0;
            conv_edges       = 0;
            conv_decisions   = 0;
            decision_pending = -1;
            sampling_ps      = $time;
            disturbed        = 1'b0;
        end
    end

    // PD and RST_N abort at once
    always @(posedge pd or negedge rst_n) if (checking) begin
        abort_ps  = $time;
        disturbed = 1'b1;
        if (conv_active) begin
            conv_active      = 1'b0;
            late_decision    = (rst_n === 1'b1 && clk === 1'b1) ? decision_pending : -1;
            decision_pending = -1;
        end
        ref_hold    = 1'b0;
        ref_switch  = 1'b0;
        ref_release = 0;
        if (!rst_n) begin ref_mode = REF_SLEEP; ref_count = 0; ref_cycle = 0; end
        #1;
        expect_true(hold_en === 1'b0 && rail_en === 1'b0,
                    "HOLD_EN or RAIL_EN high 1 ps after PD rose or RST_N fell");
    end

    always @(negedge pd) if (checking) disturbed = 1'b1;

    // comparator clock in step with the conversion
    always @(posedge clk) if (checking && conv_active) begin
        conv_edges++;
        #1;
        if (conv_active) begin
            if (!counted(cmp_clk === (conv_edges >= 1 && conv_edges <= 11)))
                fail($sformatf("CMP_CLK %b in cycle %0d of the conversion", cmp_clk, conv_edges + 3));
            if (conv_edges > 11) begin
                fail("conversion did not reach decision 10");
                conv_active = 1'b0;
            end
        end
    end

    always @(posedge cmp_clk) if (checking) begin
        #1;
        if (conv_active) begin
            expect_true(decision_pending < 0, "comparator clock before the last decision was captured");
            expect_true(conv_edges == conv_decisions + 1,
                        $sformatf("decision %0d evaluated in cycle %0d", conv_decisions, conv_edges + 3));
            decision_pending = conv_decisions;
            conv_decisions++;
        end else begin
            expect_true($time - abort_ps <= 2 * PERIOD, "comparator clock outside a conversion");
        end
    end

    // decisions at the falling edge (V8)
    always @(negedge clk) if (checking && conv_active && decision_pending >= 0) begin : decision_edge
        int         decision;
        logic       q;
        logic [9:0] before_p;
        logic [9:0] before_n;
        logic [9:0] step;

        decision         = decision_pending;
        decision_pending = -1;
        decision_edge_ps = $time;
        q                = dut.comp_q;
        before_p         = dac_p;
        before_n         = dac_n;
        #1;
        if (decision < 10) begin
            step = 10'd1 << decision;
            expect_true((before_p & step) == 0 && (before_n & step) == 0,
                        $sformatf("group %0d low before decision %0d", decision, decision));
            expect_true(dac_p === (q ? before_p | step : before_p) && dac_n === (q ? before_n : before_n | step),
                        $sformatf("decision %0d (Q %b) left P %b N %b from P %b N %b",
                                  decision, q, dac_p, dac_n, before_p, before_n));
        end else begin
            expect_true((before_p ^ before_n) === 10'h3ff,
                        $sformatf("DAC state at decision 10 not one side a group: P %b N %b", before_p, before_n));
            // a group counts half its weight for each side left on VREFR
            dac_code = q;
            for (int k = 0; k < 10; k++) dac_code += units(k) * (int'(before_p[k]) + int'(!before_n[k]));
            for (int k = 0; k <= 10; k++)
                expect_true(capture_ticks[k] == 1,
                            $sformatf("decision %0d clocked %0d times in the conversion", k, capture_ticks[k]));
            due_code       = override_valid ? override_code : ideal_code(sampled_vd);
            override_valid = 1'b0;
            expect_true(dac_p === 10'd0 && dac_n === 10'd0,
                        $sformatf("plates not returned after decision 10: P %b N %b", dac_p, dac_n));
            conv_active = 1'b0;
            conv_whole  = 1'b1;
            done_due    = 1'b1;
        end
    end

    // A PD that rises after CMP_CLK lets that decision land at the falling
    // edge, one side of its group as Q says; decision 10 moves no plate.
    always @(negedge clk) if (checking && late_decision >= 0) begin : late_decision_edge
        int         decision;
        logic       q;
        logic [9:0] before_p;
        logic [9:0] before_n;
        logic [9:0] step;

        decision      = late_decision;
        late_decision = -1;
        q             = dut.comp_q;
        before_p      = dac_p;
        before_n      = dac_n;
        if (decision < 10) decision_edge_ps = $time;
        #1;
        step = (decision < 10) ? 10'd1 << decision : 10'd0;
        expect_true(dac_p === (q ? before_p | step : before_p) && dac_n === (q ? before_n : before_n | step),
                    $sformatf("decision %0d (Q %b) after PD left P %b N %b from P %b N %b",
                              decision, q, dac_p, dac_n, before_p, before_n));
    end

    // =========================================================================
    // DONE and DOUT
    // =========================================================================
    always @(posedge done) if (checking) begin
        done_rise_ps = $time;
        done_count++;
        expect_true(done_due, "DONE without a whole conversion");
        expect_true(clk === 1'b1, "DONE rose away from a rising CLK edge");
    end

    always @(negedge done) if (checking && done_rise_ps >= 0)
        expect_true($time - done_rise_ps == PERIOD,
                    $sformatf("DONE high for %0d ps", $time - done_rise_ps));

    always @(posedge clk) if (checking && done_due) begin
        #1;
        done_due = 1'b0;
        expect_true(done === 1'b1, "no DONE after a whole conversion");
        expect_true(dout === dac_code,
                    $sformatf("DOUT %0d against %0d from the DAC state and decision 10", dout, dac_code));
        expect_true(dout === due_code,
                    $sformatf("DOUT %0d against %0d of the ideal quantiser (input %0.4f LSB)",
                              dout, due_code, position(sampled_vd)));
        if (collect_codes && !$isunknown(dout)) code_seen[dout] = 1'b1;
    end

    always @(dout) if (checking) begin : dout_step
        longint step_ps;
        step_ps = $time;
        #1;
        expect_true(rst_n === 1'b0 || (done === 1'b1 && done_rise_ps == step_ps),
                    "DOUT changed without DONE");
    end

    // =========================================================================
    // Bottom plates and SAMPLE (review S1)
    // =========================================================================
    // Outside a conversion the plates step only with SAMPLE high, and raise
    // at most 128 units net a step, from a closed reference.
    logic [9:0] stable_p;
    logic [9:0] stable_n;

    always @(dac_p or dac_n) if (checking) begin : plate_step
        longint     step_ps;
        logic [9:0] raised_p;
        logic [9:0] raised_n;
        step_ps = $time;
        #1;
        if (dac_p !== stable_p || dac_n !== stable_n) begin
            if (step_ps == decision_edge_ps) begin
                // checked by the decision edge
            end else if (conv_active) begin
                fail($sformatf("plates stepped between decision edges: P %b N %b", dac_p, dac_n));
            end else begin
                expect_true(sample === 1'b1 && sample_change_ps < step_ps,
                            $sformatf("plates stepped with SAMPLE low outside a conversion: P %b N %b", dac_p, dac_n));
                raised_p = stable_p & ~dac_p;
                raised_n = stable_n & ~dac_n;
                expect_true(units_of(raised_p) - units_of(dac_p & ~stable_p) <= RESTORE_STEP
                            && units_of(raised_n) - units_of(dac_n & ~stable_n) <= RESTORE_STEP,
                            $sformatf("restore step of more than %0d units: P %b N %b", RESTORE_STEP, dac_p, dac_n));
                expect_true((raised_p == 0 && raised_n == 0) || rail_en === 1'b1,
                            "plate restored with RAIL_EN low");
                plate_step_ps = step_ps;
            end
            stable_p = dac_p;
            stable_n = dac_n;
        end
    end

    always @(sample) if (checking && !conv_active) begin : sample_step
        longint step_ps;
        step_ps = $time;
        #2;
        expect_true(step_ps - plate_step_ps >= HALF,
                    "SAMPLE stepped within half a cycle of a plate step outside a conversion");
    end

    // =========================================================================
    // Runt pulses (review V12)
    // =========================================================================
    longint pulse_edge_ps [5];
    logic   pulse_level   [5];

    task automatic pulse_edge(input int id, input logic level, input string name);
        if (checking && (level === 1'b0 || level === 1'b1)
            && (pulse_level[id] === 1'b0 || pulse_level[id] === 1'b1) && level !== pulse_level[id])
            expect_true($time - pulse_edge_ps[id] >= HALF,
                        $sformatf("runt on %s: %0d ps %s", name, $time - pulse_edge_ps[id],
                                  level ? "low" : "high"));
        if (level !== pulse_level[id]) begin
            pulse_edge_ps[id] = $time;
            pulse_level[id]   = level;
        end
    endtask

    always @(sample)     pulse_edge(0, sample, "SAMPLE");
    always @(cmp_clk)    pulse_edge(1, cmp_clk, "CMP_CLK");
    always @(done)       pulse_edge(2, done, "DONE");
    always @(output_clk) pulse_edge(3, output_clk, "the output clock");
    always @(wake_clk)   pulse_edge(4, wake_clk, "the wake-up clock");

    // =========================================================================
    // Gated clocks of the falling-edge registers (review W2)
    // =========================================================================
    // The design clocks decision k's pair at the falling edge of cycle 4 + k
    // alone; decision 10 at the falling edge of cycle 14; the register that
    // clears the pairs at those of cycles 3 and 14 and of the last park
    // cycle; the park and restore registers, two groups a clock, at every
    // falling edge of park and wake-up; the hold switch at every falling edge
    // of wake-up and at those of cycles 6 and 14; the park counter at every
    // rising edge that ends a park cycle. Nothing else.
    localparam int GATED = 18;

    wire [GATED-1:0] gated_clocks = {dut.sequencer.hold_clk,
                                     dut.sequencer.plate_clk, dut.sequencer.keep_clk,
                                     dut.sequencer.end_clk, dut.sequencer.decision_clk};
    wire             park_clk     = dut.sequencer.park_clk;

    logic [GATED-1:0] gated_before;
    logic [GATED-1:0] gated_ticked = '0;
    longint           fall_ps      = -1;

    function automatic string gated_name(input int index);
        case (index)
            10:      gated_name = "decision 10";
            11:      gated_name = "pair clear";
            12, 13, 14, 15, 16:
                     gated_name = $sformatf("park and restore of groups %0d and %0d",
                                            2 * (index - 12), 2 * (index - 12) + 1);
            17:      gated_name = "hold switch";
            default: gated_name = $sformatf("decision %0d", index);
        endcase
    endfunction

    longint           rise_ps      = -1;

    always @(negedge clk) fall_ps = $time;
    always @(posedge clk) rise_ps = $time;

    always @(posedge park_clk) if (checking) park_ticked = 1'b1;

    always @(gated_clocks) begin
        for (int i = 0; i < GATED; i++)
            if (checking && gated_before[i] === 1'b0 && gated_clocks[i] === 1'b1) begin
                if (!counted($time == fall_ps)) fail($sformatf("%s clock rose away from a falling edge", gated_name(i)));
                gated_ticked[i] = 1'b1;
                if (conv_active && i <= 10) capture_ticks[i]++;
            end
        gated_before = gated_clocks;
    end

    always @(negedge clk) if (checking) begin : falling_ticks
        logic [GATED-1:0] due;
        bit               running;
        bit               park_last;

        running   = (ref_mode == REF_RUN);
        park_last = (ref_mode == REF_PARK && ref_count == PARK_LAST);
        for (int k = 0; k < 10; k++)
            due[k] = running && ref_cycle == 4 + k;
        due[10] = running && ref_cycle == CONVERSION - 1;
        due[11] = park_last || (running && (ref_cycle == CONVERSION - 1 || ref_cycle == 3));
        for (int i = 12; i < 17; i++)
            due[i] = (ref_mode == REF_PARK || ref_mode == REF_WAKE);
        due[17] = ref_mode == REF_WAKE || (running && (ref_cycle == 6 || ref_cycle == CONVERSION - 1));
        if (!rst_n) due = '0;
        #2;
        if (!counted(gated_ticked == due, GATED))
            for (int i = 0; i < GATED; i++)
                if (gated_ticked[i] != due[i])
                    fail($sformatf("%s clock %s at the falling edge of %s cycle %0d", gated_name(i),
                                   gated_ticked[i] ? "ticked" : "idle", ref_mode.name(),
                                   running ? ref_cycle : ref_count));
        gated_ticked = '0;
    end

    // =========================================================================
    // DAC outputs (review W5)
    // =========================================================================
    // No DAC bit holds a level for less than a cycle, and no group has both
    // sides low in RUN. A zero-delay simulation cannot show the runt that
    // skew between two registers of one edge cuts, so each output's gate,
    // lower or parked, must not see its two inputs move in opposite
    // directions at one edge.
    always @(negedge clk) if (checking && rst_n === 1'b1) begin : dac_edge
        logic [9:0] lower_p;
        logic [9:0] lower_n;
        logic [9:0] parked;
        logic [9:0] parked_after;
        logic [9:0] opposite_p;
        logic [9:0] opposite_n;
        lower_p = dut.sequencer.lower_p;
        lower_n = dut.sequencer.lower_n;
        parked  = ~dut.sequencer.restored;
        #1;
        parked_after = ~dut.sequencer.restored;
        if (!counted(dac_p === (dut.sequencer.lower_p | parked_after)
                     && dac_n === (dut.sequencer.lower_n | parked_after)))
            fail($sformatf("DAC outputs P %b N %b are not the bench's gates of their registers", dac_p, dac_n));

        // both inputs changed, from different levels
        opposite_p = (lower_p ^ dut.sequencer.lower_p) & (parked ^ parked_after) & (lower_p ^ parked);
        opposite_n = (lower_n ^ dut.sequencer.lower_n) & (parked ^ parked_after) & (lower_n ^ parked);
        checks += 20;
        for (int k = 0; k < 10; k++) begin
            if (opposite_p[k]) fail($sformatf("DAC_P[%0d] can glitch: its gate's inputs move both ways at one edge", k));
            if (opposite_n[k]) fail($sformatf("DAC_N[%0d] can glitch: its gate's inputs move both ways at one edge", k));
        end
    end

    logic [19:0] dac_before;
    longint      dac_step_ps [20];

    initial for (int i = 0; i < 20; i++) dac_step_ps[i] = -64'd1_000_000;

    always @(dac_p or dac_n) begin : dac_pulse
        logic [19:0] level;
        level = {dac_n, dac_p};
        for (int i = 0; i < 20; i++) begin
            if (checking && !$isunknown(level[i]) && !$isunknown(dac_before[i]) && level[i] !== dac_before[i]
                && !counted($time - dac_step_ps[i] >= PERIOD))
                fail($sformatf("runt on DAC_%s[%0d]: %0d ps at %b", i < 10 ? "P" : "N", i % 10,
                               $time - dac_step_ps[i], !level[i]));
            if (level[i] !== dac_before[i]) dac_step_ps[i] = $time;
        end
        dac_before = level;
    end

    always @(dac_p or dac_n) if (checking) begin
        #1;
        if (ref_mode == REF_RUN && rst_n === 1'b1 && !counted((dac_p & dac_n) === 10'd0))
            fail($sformatf("both sides of a group low in RUN: P %b N %b", dac_p, dac_n));
    end

    // =========================================================================
    // Case helpers
    // =========================================================================
    // Waits for the next DONE; a DONE missing after the limit is a failure.
    task automatic wait_done(input int limit);
        int start;
        int count;
        start = done_count;
        count = 0;
        while (done_count == start && count < limit) begin
            @(posedge clk);
            #10;
            count++;
        end
        if (done_count == start) fail($sformatf("no DONE within %0d cycles", limit));
    endtask

    // PD low again, then the wake-up and one more conversion
    task automatic recover;
        wait_done(WAKE_LIMIT);
        wait_done(CONVERSION + 2);
    endtask

    task automatic pd_pulse(input int width);
        pd = 1'b1;
        #(width);
        pd = 1'b0;
    endtask

    // PD held over park, released 1 ns after a rising edge
    task automatic pd_held(input int cycles);
        pd = 1'b1;
        edges(cycles);
        #1000;
        pd = 1'b0;
    endtask

    // the gate sweep's offsets from a rising edge: either side of both edges
    function automatic int sweep_offset(input int index);
        case (index)
            0:       sweep_offset = 40;
            1:       sweep_offset = 400;
            2:       sweep_offset = HALF - 400;
            3:       sweep_offset = HALF - 40;
            4:       sweep_offset = HALF + 40;
            5:       sweep_offset = HALF + 400;
            6:       sweep_offset = PERIOD - 400;
            default: sweep_offset = PERIOD - 40;
        endcase
    endfunction

    task automatic run_forced(input real x, input int decision, input bit value, input int expected);
        wait_done(CONVERSION + 2);
        #1000;
        apply_position(x);
        @(negedge sample);
        repeat (decision + 1) @(posedge cmp_clk);
        #2000;
        if (value) force dut.comp_q = 1'b1;
        else       force dut.comp_q = 1'b0;
        override_code  = expected;
        override_valid = 1'b1;
        @(negedge clk);
        #500;
        release dut.comp_q;
        wait_done(CONVERSION + 2);
    endtask

    // =========================================================================
    // Cases
    // =========================================================================
    initial begin : watchdog
        #(TIME_LIMIT);
        $display("logic bench stopped at its time limit in case %s", case_name);
        $fatal(1);
    end

    initial begin : cases
        real    x;
        real    base;
        real    threshold;
        int     expected;
        int     done_before;
        int     missing;
        longint start_ps;

        // power-up: inputs unknown, then PD high, RST_N low and CLK running
        begin_case("power_up");
        #1000;
        clk  = 1'b0;
        pd   = 1'b1;
        rst_n = 1'b0;
        start_clock();
        #1;
        read_model();
        for (int k = 0; k < 200; k++) begin
            x = random_position();
            expect_true(sar_code(x, -1, 1'b0) == ideal_code((x - 511.0) * lsb_v + offset_v),
                        $sformatf("bench SAR differs from the quantiser at %0.3f", x));
        end
        apply_position(300.4);
        edges(4);
        ref_mode    = REF_SLEEP;
        ref_count   = 0;
        ref_release = 0;
        ref_hold    = 1'b0;
        ref_switch  = 1'b0;
        stable_p    = dac_p;
        stable_n    = dac_n;
        checking    = 1'b1;
        edges(6);
        #1000;
        rst_n = 1'b1;
        edges(10);
        #1000;
        pd = 1'b0;
        recover();
        end_case();

        // ---------------------------------------------------------------------
        // Codes across the range
        // ---------------------------------------------------------------------
        begin_case("codes");
        // every code once, at least 0.3 LSB inside it, then beyond both ends
        for (int code = 0; code < 1024; code++) begin
            x = random_position();
            sweep.push_back(code - 0.5 - 0.5 * (x - $floor(x) - 0.5));
        end
        sweep.push_back(-15.3);
        sweep.push_back(-0.6);
        sweep.push_back(1022.5);
        sweep.push_back(1023.4);
        sweep.push_back(1040.2);
        collect_codes = 1'b1;
        while (sweep.size() > 0) wait_done(CONVERSION + 2);
        wait_done(CONVERSION + 2);
        wait_done(CONVERSION + 2);
        collect_codes = 1'b0;
        missing = 0;
        for (int code = 0; code < 1024; code++) if (!code_seen[code]) missing++;
        expect_true(missing == 0, $sformatf("%0d codes never seen", missing));
        end_case();

        // ---------------------------------------------------------------------
        // Redundancy: a forced wrong decision within its tolerance
        // ---------------------------------------------------------------------
        begin_case("redundancy");
        manual_input = 1'b1;
        for (int decision = 0; decision <= 5; decision++) begin
            if (tolerance(decision) == 0.0) continue;
            for (int side = 0; side < 2; side++) begin
                base      = side ? 700.37 : 300.37;
                threshold = threshold_at(base, decision);
                for (int direction = -1; direction <= 1; direction += 2) begin
                    x = threshold + direction * (tolerance(decision) - 0.25);
                    if (threshold_at(x, decision) != threshold) begin
                        fail($sformatf("bench input %0.2f does not reach decision %0d at %0.1f", x, decision, threshold));
                        continue;
                    end
                    expected = sar_code(x, decision, direction < 0);
                    expect_true(expected == sar_code(x, -1, 1'b0),
                                $sformatf("plan tolerance of decision %0d not repaired in the bench's SAR", decision));
                    run_forced(x, decision, direction < 0, expected);
                end
            end
        end
        // beyond the tolerance the forced decision must show in the code
        x        = 511.0 + tolerance(0) + 6.25;
        expected = sar_code(x, 0, 1'b0);
        expect_true(expected != sar_code(x, -1, 1'b0), "bench: forced decision beyond tolerance repaired");
        run_forced(x, 0, 1'b0, expected);
        x        = threshold_at(300.37, 3) + 2.25;
        expected = sar_code(x, 3, 1'b0);
        expect_true(expected != sar_code(x, -1, 1'b0), "bench: forced decision 3 repaired");
        run_forced(x, 3, 1'b0, expected);
        manual_input = 1'b0;
        end_case();

        // ---------------------------------------------------------------------
        // PD in every half cycle of a conversion
        // ---------------------------------------------------------------------
        begin_case("pd_conversion");
        for (int cycle = 0; cycle < CONVERSION; cycle++) begin
            for (int half = 0; half < 2; half++) begin
                wait_done(CONVERSION + 2);
                at_time(done_rise_ps + cycle * PERIOD + half * HALF + 1000);
                done_before = done_count;
                pd_held(12);
                expected = (cycle == CONVERSION - 1 && half == 1) ? 1 : 0;
                expect_true(done_count - done_before == expected,
                            $sformatf("%0d DONE after PD in cycle %0d, half %0d", done_count - done_before, cycle, half));
                recover();
            end
        end
        end_case();

        // ---------------------------------------------------------------------
        // PD again in every cycle of park
        // ---------------------------------------------------------------------
        begin_case("pd_park");
        for (int edge_index = 0; edge_index <= PARK_LAST + 1; edge_index++) begin
            wait_done(CONVERSION + 2);
            at_time(done_rise_ps + 5 * PERIOD + 1000);
            pd_pulse(PULSE);
            edges(1 + edge_index);
            #1000;
            pd_held(12);
            recover();
        end
        end_case();

        // ---------------------------------------------------------------------
        // PD low for a few edges in sleep
        // ---------------------------------------------------------------------
        begin_case("pd_sleep");
        for (int low_edges = 0; low_edges <= 4; low_edges++) begin
            wait_done(CONVERSION + 2);
            at_time(done_rise_ps + 2 * PERIOD + 1000);
            pd_held(15);
            edges(low_edges);
            #1500;
            pd_held(12);
            recover();
        end
        end_case();

        // ---------------------------------------------------------------------
        // PD in every cycle of wake-up
        // ---------------------------------------------------------------------
        begin_case("pd_wake");
        for (int edge_index = 0; edge_index <= WAKE_LAST + SYNC_EDGES + 4; edge_index++) begin
            wait_done(CONVERSION + 2);
            at_time(done_rise_ps + 2 * PERIOD + 1000);
            pd_held(15);
            edges(edge_index);
            #2000;
            pd_held(12);
            recover();
        end
        end_case();

        // ---------------------------------------------------------------------
        // CLK stopped through power-down
        // ---------------------------------------------------------------------
        begin_case("clock_stopped");
        for (int level = 0; level < 2; level++) begin
            for (int restart_first = 0; restart_first < 2; restart_first++) begin
                wait_done(CONVERSION + 2);
                at_time(done_rise_ps + 6 * PERIOD + 1000);
                pd = 1'b1;
                edges(10);
                stop_clock(level);
                #200_000;
                if (restart_first) begin
                    start_clock();
                    edges(5);
                    #1000;
                    pd = 1'b0;
                end else begin
                    pd = 1'b0;
                    #100_000;
                    expect_true(hold_en === 1'b0 && rail_en === 1'b0,
                                "HOLD_EN or RAIL_EN high after PD fell with CLK stopped");
                    start_clock();
                end
                recover();
            end
        end
        end_case();

        // ---------------------------------------------------------------------
        // RST_N low across the PD fall
        // ---------------------------------------------------------------------
        begin_case("reset_across_pd");
        for (int clock = 0; clock < 3; clock++) begin
            wait_done(CONVERSION + 2);
            at_time(done_rise_ps + 2 * PERIOD + 1000);
            pd = 1'b1;
            edges(10);
            if (clock < 2) stop_clock(clock);
            #20_000;
            rst_n = 1'b0;
            #20_000;
            pd = 1'b0;
            #20_000;
            expect_true(hold_en === 1'b0 && rail_en === 1'b0, "HOLD_EN or RAIL_EN high in reset");
            rst_n = 1'b1;
            if (clock < 2) begin
                #20_000;
                start_clock();
            end
            recover();
        end
        end_case();

        // ---------------------------------------------------------------------
        // 3 ns PD pulses while converting and waking (review V11)
        // ---------------------------------------------------------------------
        begin_case("pd_pulse");
        for (int state = 0; state < 4; state++) begin
            for (int phase = 0; phase < 4; phase++) begin
                int offset;
                case (phase)
                    0:       offset = -1500;          // across a rising edge
                    1:       offset = 200;            // inside the high half
                    2:       offset = HALF - 1500;    // across a falling edge
                    default: offset = HALF + 200;     // inside the low half
                endcase
                wait_done(CONVERSION + 2);
                if (state < 3) begin
                    // cycles 1, 6 and 14 of a conversion
                    at_time(done_rise_ps + (state == 0 ? 1 : state == 1 ? 6 : 14) * PERIOD + offset);
                end else begin
                    at_time(done_rise_ps + 2 * PERIOD + 1000);
                    pd_held(15);
                    edges(SYNC_EDGES + PIN_WAIT + 8);
                    #(PERIOD + offset);
                end
                done_before = done_count;
                pd_pulse(PULSE);
                edges(2);
                #1000;
                expected = (state == 2 && phase == 3) ? 1 : 0;
                expect_true(done_count - done_before == expected,
                            $sformatf("%0d DONE after a PD pulse in state %0d, phase %0d",
                                      done_count - done_before, state, phase));
                recover();
            end
        end
        end_case();

        // ---------------------------------------------------------------------
        // PD stepped across the edge that ends cycle 14 (review V12)
        // ---------------------------------------------------------------------
        begin_case("pd_edge14");
        for (int offset = -250; offset <= 250; offset += 20) begin
            wait_done(CONVERSION + 2);
            start_ps = done_rise_ps + (CONVERSION - 1) * PERIOD + HALF;
            at_time(start_ps + offset);
            done_before = done_count;
            pd_held(12);
            expected = (offset > 0) ? 1 : 0;
            expect_true(done_count - done_before == expected,
                        $sformatf("%0d DONE with PD %0d ps from the edge ending cycle 14", done_count - done_before, offset));
            recover();
        end
        end_case();

        // ---------------------------------------------------------------------
        // Code from the DAC state, late Q included (review V8)
        // ---------------------------------------------------------------------
        // A late Q can leave a group low on both sides or on neither, which
        // the simulation cannot make. In sleep, where the park register holds
        // every plate low, the decision pairs are written with every mix of
        // P low, N low and such a split, both and neither in turn; the code
        // that DOUT takes must count half a group's weight for each side
        // left on VREFR, and equal the sum of the P side's weights otherwise.
        begin_case("code_from_dac");
        wait_done(CONVERSION + 2);
        at_time(done_rise_ps + 2 * PERIOD + 1000);
        pd = 1'b1;
        edges(PARK_LAST + SYNC_EDGES + 4);
        for (int state = 0; state < 59049; state++) begin
            int         digits;
            int         expected_code;
            int         plain_code;
            bit         split;
            logic [9:0] lower_p;
            logic [9:0] lower_n;
            digits        = state;
            expected_code = 0;
            plain_code    = 0;
            split         = 1'b0;
            for (int k = 0; k < 10; k++) begin
                case (digits % 3)
                    0:       begin lower_p[k] = 1'b0; lower_n[k] = 1'b1; end
                    1:       begin lower_p[k] = 1'b1; lower_n[k] = 1'b0; end
                    default: begin lower_p[k] = state[0]; lower_n[k] = state[0]; split = 1'b1; end
                endcase
                digits        = digits / 3;
                expected_code += units(k) * (int'(lower_p[k]) + int'(!lower_n[k]));
                plain_code    += lower_p[k] ? weight(k) : 0;
            end
            dut.sequencer.lower_p = lower_p;
            dut.sequencer.lower_n = lower_n;
            #1;
            expect_true(dac_p === 10'h3ff && dac_n === 10'h3ff, "a plate left park while the pairs were written");
            if (!counted(int'(dut.sequencer.dac_code) == expected_code))
                fail($sformatf("code %0d from P %b N %b, DAC state %0d",
                               dut.sequencer.dac_code, lower_p, lower_n, expected_code));
            if (!split && !counted(expected_code == plain_code))
                fail($sformatf("DAC-state code %0d differs from the P side's %0d", expected_code, plain_code));
        end
        dut.sequencer.lower_p = '0;
        dut.sequencer.lower_n = '0;
        #1000;
        pd = 1'b0;
        recover();
        end_case();

        // ---------------------------------------------------------------------
        // PD edges next to every clock gate's enable change (review W2)
        // ---------------------------------------------------------------------
        // The enables change after rising edges and the falling-edge gates
        // close at falling edges. PD rises, or a 1.2 ns PD pulse ends, 40 and
        // 400 ps either side of both edges of every cycle of a conversion and
        // of wake-up; the clock, DAC and code checks above run throughout.
        begin_case("pd_gate_sweep");
        for (int waking = 0; waking < 2; waking++) begin
            for (int cycle = waking; cycle < (waking ? WAKE_LAST + SYNC_EDGES + 5 : CONVERSION); cycle++) begin
                for (int index = 0; index < 16; index++) begin
                    longint edge_ps;
                    bit     short_pulse;
                    short_pulse = index[0];
                    wait_done(CONVERSION + 2);
                    if (waking) begin
                        at_time(done_rise_ps + 2 * PERIOD + 1000);
                        pd_held(15);
                        start_ps = rise_ps;
                    end else begin
                        start_ps = done_rise_ps;
                    end
                    edge_ps = start_ps + cycle * PERIOD + sweep_offset(index / 2) - (short_pulse ? GLITCH : 0);
                    if (edge_ps <= $time) edge_ps += CONVERSION * PERIOD;
                    at_time(edge_ps);
                    expected = (!waking && $time - done_rise_ps > (CONVERSION - 1) * PERIOD + HALF) ? 1 : 0;
                    done_before = done_count;
                    if (short_pulse) begin
                        pd_pulse(GLITCH);
                        edges(2);
                        #1000;
                    end else begin
                        pd_held(12);
                    end
                    expect_true(done_count - done_before == expected,
                                $sformatf("%0d DONE after PD %s in %s cycle %0d, %0d ps after its rising edge",
                                          done_count - done_before, short_pulse ? "fell" : "rose",
                                          waking ? "wake-up" : "conversion", cycle, sweep_offset(index / 2)));
                    recover();
                end
            end
        end
        end_case();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
