// =============================================================================
// sar_sequencer.sv  SAR timing, decisions, weight adder and wake-up
// =============================================================================

`timescale 1ns / 1ps

// -----------------------------------------------------------------------------
// Latch-based clock gate
// -----------------------------------------------------------------------------
module sar_clock_gate (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic gated_clk
);
    logic enable_latched;

    // reset keeps the gate closed with CLK high
    always_latch begin
        if (!rst_n)    enable_latched = 1'b0;
        else if (!clk) enable_latched = enable;
    end

    assign gated_clk = clk & enable_latched;
endmodule

// -----------------------------------------------------------------------------
// Falling-edge clock gate without a tree
// -----------------------------------------------------------------------------
// The falling edge of CLK while enable is high, for a few registers next to
// the DAC outputs. Synthesis keeps the module whole, so every such clock gets
// one gate of the same cell and none is merged into another clock's logic.
(* keep_hierarchy *)
module sar_fall_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);
    assign gated_clk = ~clk & enable;
endmodule

// -----------------------------------------------------------------------------
// Inverter kept whole
// -----------------------------------------------------------------------------
// Synthesis would merge two inverters of one net into one.
(* keep_hierarchy *)
module sar_inverter (
    input  logic a,
    output logic y
);
    assign y = ~a;
endmodule

// -----------------------------------------------------------------------------
// Sequencer
// -----------------------------------------------------------------------------
module sar_sequencer #(
    parameter int WAKE_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       comp_q,
    output logic       sample,
    output logic       cmp_clk,
    output logic [9:0] dac_p,
    output logic [9:0] dac_n,
    output logic       hold_en,
    output logic       rail_en,
    output logic [9:0] dout,
    output logic       done
);
    localparam int LAST_CYCLE   = 14;
    localparam int PIN_WAIT     = 3;
    localparam int RESTORE_END  = PIN_WAIT + 6;
    localparam int WAKE_END     = RESTORE_END + WAKE_CYCLES;
    localparam int PARK_END     = 7;

    // output weight of each decision
    function automatic logic [9:0] weight(input logic [3:0] decision);
        case (decision)
            4'd0:    weight = 10'd480;
            4'd1:    weight = 10'd256;
            4'd2:    weight = 10'd128;
            4'd3:    weight = 10'd80;
            4'd4:    weight = 10'd32;
            4'd5:    weight = 10'd16;
            4'd6:    weight = 10'd16;
            4'd7:    weight = 10'd8;
            4'd8:    weight = 10'd4;
            4'd9:    weight = 10'd2;
            4'd10:   weight = 10'd1;
            default: weight = 10'd0;
        endcase
    endfunction

    // ---------------------------------------------------------------------------
    // Power-down synchroniser
    // ---------------------------------------------------------------------------
    // PD and RST_N set it at once, so no clock edge is needed to open the
    // reference switches; it clears two edges after PD falls.
    logic       pd_async;
    logic [1:0] pd_sync;
    logic       pd_held;

    assign pd_async = pd | ~rst_n;

    always_ff @(posedge clk or posedge pd_async) begin
        if (pd_async) pd_sync <= 2'b11;
        else          pd_sync <= {pd_sync[0], 1'b0};
    end

    assign pd_held = pd_sync[1];

    // ---------------------------------------------------------------------------
    // Mode
    // ---------------------------------------------------------------------------
    // PARK keeps the sampling switches on while the bottom plates step down to
    // VSS, so the top plates follow the input and never fall below ground. It
    // always runs to its end, also after a PD pulse shorter than itself.
    typedef enum logic [1:0] {RUN, PARK, SLEEP, WAKE} mode_t;

    localparam int WAKE_BITS = $clog2(WAKE_END + 1);

    // two registers: a one-hot recoding would clock two more every cycle
    (* fsm_encoding = "none" *)
    mode_t                mode;
    logic [2:0]           park_count;
    logic [WAKE_BITS-1:0] wake_count;
    logic                 wake_clk;
    logic                 running;

    assign running = (mode == RUN);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) mode <= SLEEP;
        else begin
            case (mode)
                RUN:     if (pd_held) mode <= PARK;
                PARK:    if (park_count == 3'(PARK_END)) mode <= SLEEP;
                SLEEP:   if (!pd_held) mode <= WAKE;
                default: if (pd_held) mode <= PARK;
                         else if (wake_count == WAKE_BITS'(WAKE_END)) mode <= RUN;
            endcase
        end
    end

    // Only park counts: the counter wraps to zero at its last step, where the
    // mode leaves park, so its gate may close with the mode.
    logic park_clk;

    sar_clock_gate park_gate (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (mode == PARK),
        .gated_clk (park_clk)
    );

    always_ff @(posedge park_clk or negedge rst_n) begin
        if (!rst_n) park_count <= '0;
        else        park_count <= park_count + 3'd1;
    end

    // ---------------------------------------------------------------------------
    // Wake-up counter
    // ---------------------------------------------------------------------------
    sar_clock_gate wake_gate (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (mode == WAKE && wake_count != WAKE_BITS'(WAKE_END)),
        .gated_clk (wake_clk)
    );

    // Cleared by the synchronised PD, not by the pin: the gate may already hold
    // its enable when a PD pulse shorter than a cycle ends, and its next edge
    // would otherwise count one wake-up cycle during park.
    always_ff @(posedge wake_clk or posedge pd_held) begin
        if (pd_held) wake_count <= '0;
        else          wake_count <= wake_count + WAKE_BITS'(1);
    end

    // ---------------------------------------------------------------------------
    // Header switch
    // ---------------------------------------------------------------------------
    // It stays open while the synchroniser holds PD, so a PD pulse shorter
    // than a cycle cannot close it while the mode is still RUN. It closes at
    // a wake-up clock edge and stays closed through RUN, so it needs no clock
    // after wake-up; PD and RST_N open it at once.
    always_ff @(posedge wake_clk or posedge pd_async) begin
        if (pd_async) rail_en <= 1'b0;
        else          rail_en <= !pd_held && wake_count >= WAKE_BITS'(PIN_WAIT);
    end

    // ---------------------------------------------------------------------------
    // Conversion cycle counter
    // ---------------------------------------------------------------------------
    logic [3:0] cycle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)                   cycle <= '0;
        else if (!running)            cycle <= '0;
        else if (cycle == LAST_CYCLE) cycle <= '0;
        else                          cycle <= cycle + 4'd1;
    end

    // ---------------------------------------------------------------------------
    // Comparator clock
    // ---------------------------------------------------------------------------
    // The enable looks one cycle ahead, since the gate latches it in the low
    // half before the cycle in which the comparator evaluates. It is made of
    // registers alone: PD reaching it directly could move it next to a rising
    // edge and cut a runt clock.
    logic compare_next;

    assign compare_next = running && cycle >= 4'd3 && cycle <= 4'd13;

    sar_clock_gate compare_gate (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (compare_next),
        .gated_clk (cmp_clk)
    );

    // ---------------------------------------------------------------------------
    // Sample window
    // ---------------------------------------------------------------------------
    // SAMPLE is the AND of a rising-edge and a falling-edge register, so it
    // rises at the start of cycle 0 and falls in the middle of cycle 3.
    logic sample_rise;
    logic sample_fall_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sample_rise <= 1'b0;
        else begin
            case (mode)
                RUN:     sample_rise <= pd_held || cycle == LAST_CYCLE || cycle < 4'd3;
                PARK:    sample_rise <= park_count < 3'(PARK_END - 1);
                SLEEP:   sample_rise <= 1'b0;
                default: sample_rise <= pd_held || wake_count >= WAKE_BITS'(PIN_WAIT + 1);
            endcase
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) sample_fall_n <= 1'b1;
        else        sample_fall_n <= !(running && !pd_held && cycle >= 4'd3 && cycle < LAST_CYCLE);
    end

    assign sample = sample_rise & sample_fall_n;

    // ---------------------------------------------------------------------------
    // Bottom-plate steps for park and restore
    // ---------------------------------------------------------------------------
    // Parking lowers 240, 128, then 64 with 40, then the small groups, one step
    // a cycle after a cycle of tracking.
    function automatic logic [9:0] lowered_groups(input logic [2:0] steps);
        case (steps)
            3'd0:    lowered_groups = 10'b00_0000_0000;
            3'd1:    lowered_groups = 10'b00_0000_0001;
            3'd2:    lowered_groups = 10'b00_0000_0011;
            3'd3:    lowered_groups = 10'b00_0000_1111;
            default: lowered_groups = 10'b11_1111_1111;
        endcase
    endfunction

    // Restoring raises at most 128 units net a cycle: the 240 group rises in
    // the cycle that lowers the 128 group again. The sampling switches hold the
    // top plates at the input meanwhile, and the 240 group alone kicked them
    // 0.14 V above it at ff_hot with the driver PMOS as now sized (wakeup
    // bench, extracted CDAC).
    //   128 | 64, 40 | small groups | 240 up, 128 down | 128
    function automatic logic [9:0] unrestored_groups(input logic [2:0] steps_left);
        case (steps_left)
            3'd0:    unrestored_groups = 10'b00_0000_0000;
            3'd1:    unrestored_groups = 10'b00_0000_0010;
            3'd2:    unrestored_groups = 10'b00_0000_0001;
            3'd3:    unrestored_groups = 10'b11_1111_0001;
            3'd4:    unrestored_groups = 10'b11_1111_1101;
            default: unrestored_groups = 10'b11_1111_1111;
        endcase
    endfunction

    logic [9:0] park_mask;
    logic [9:0] restore_mask;

    always_comb begin
        if (park_count <= 3'd1) park_mask = lowered_groups(3'd0);
        else                    park_mask = lowered_groups(park_count - 3'd1);

        if (wake_count <= WAKE_BITS'(PIN_WAIT + 1))
            restore_mask = unrestored_groups(3'd5);
        else if (wake_count < WAKE_BITS'(RESTORE_END))
            restore_mask = unrestored_groups(3'(RESTORE_END - wake_count));
        else
            restore_mask = unrestored_groups(3'd0);
    end

    // ---------------------------------------------------------------------------
    // Falling-edge clock gates
    // ---------------------------------------------------------------------------
    // Each falling-edge register takes the inverted CLK through a plain AND,
    // those that drive the DAC outputs through gates of their own. Every
    // enable is made of rising-edge registers alone, never of PD, so it
    // changes only while the inverted CLK is low and needs no latch; the
    // flow's clock-gating check times it at both edges. Each enable is kept
    // as a net of its own: without it synthesis shared terms between gated
    // clocks and put three gates, each with its tree buffers, into a clock.
    logic clk_fall;
    logic park_last;

    assign clk_fall  = ~clk;
    assign park_last = (mode == PARK) && (park_count == 3'(PARK_END));

    // ---------------------------------------------------------------------------
    // Decisions
    // ---------------------------------------------------------------------------
    // Decision k is captured once, at the falling edge of cycle 4 + k, by the
    // pair lower_p[k] and lower_n[k]: Q straight into the P side, one inverter
    // into the N side, no other logic in the comparator's window. Each half
    // of the N sides has an inverter of its own, within Liberty's fanout
    // limit of 8, as the flow puts no buffer after it. A PD that rises in
    // the high half of a decision cycle lets that decision through, one more
    // step of the aborted conversion with SAMPLE still low.
    (* keep *) logic [9:0] decision_enable;
    logic            [9:0] decision_clk;
    logic            [9:0] lower_p;
    logic            [9:0] lower_n;
    logic            [1:0] comp_q_n;
    logic                  pairs_kept;

    for (genvar half = 0; half < 2; half++) begin : inverse_slice
        sar_inverter inverter (
            .a (comp_q),
            .y (comp_q_n[half])
        );
    end

    for (genvar k = 0; k < 10; k++) begin : decision_slice
        assign decision_enable[k] = running && cycle == 4'(k + 4);

        sar_fall_gate capture_gate (
            .clk       (clk),
            .enable    (decision_enable[k]),
            .gated_clk (decision_clk[k])
        );

        always_ff @(posedge decision_clk[k] or negedge pairs_kept) begin
            if (!pairs_kept) begin
                lower_p[k] <= 1'b0;
                lower_n[k] <= 1'b0;
            end else begin
                lower_p[k] <= comp_q;
                lower_n[k] <= comp_q_n[k / 5];
            end
        end
    end

    // The pairs clear through their reset pins while pairs_kept is low: from
    // the falling edge of cycle 14, which returns the plates half a cycle
    // before SAMPLE rises, to that of cycle 3, and from the last cycle of
    // park, when every group is parked already, to the next conversion. With
    // the synchronised PD high at cycle 14 the pairs stay, so the plates of
    // an aborted conversion stay down for park and never draw on VREFR with
    // RAIL_EN low. RST_N clears the register, so each reset pin sees one
    // register output and no logic. It moves at falling edges of CLK, as the
    // pairs' clocks do, so the flow times its recovery and removal at each
    // pair's reset pin as a check between registers of one clock.
    (* keep *) logic keep_enable;
    logic            keep_clk;

    assign keep_enable = (running && (cycle == 4'd3 || cycle == LAST_CYCLE)) || park_last;
    assign keep_clk    = clk_fall & keep_enable;

    always_ff @(posedge keep_clk or negedge rst_n) begin
        if (!rst_n) pairs_kept <= 1'b0;
        else        pairs_kept <= running && (cycle == 4'd3 || pd_held);
    end

    // ---------------------------------------------------------------------------
    // Hold switch
    // ---------------------------------------------------------------------------
    // The hold switch joins VREFR to the pin except from the falling edge of
    // cycle 6 to that of cycle 14: decisions 3 to 10 have no redundancy, and
    // the pin's recharge of the rail through that span moved it by 7 to 10 mV
    // and cost missing codes near both ends of the range. In wake-up it closes
    // at the falling edge after the header, half a cycle later; PD and RST_N
    // open it at once.
    (* keep *) logic hold_step;
    logic            hold_clk;

    assign hold_step = (mode == WAKE) || (running && (cycle == 4'd6 || cycle == LAST_CYCLE));
    assign hold_clk  = clk_fall & hold_step;

    always_ff @(posedge hold_clk or posedge pd_async) begin
        if (pd_async)     hold_en <= 1'b0;
        else if (running) hold_en <= !pd_held && cycle != 4'd6;
        else              hold_en <= !pd_held && wake_count >= WAKE_BITS'(PIN_WAIT + 1);
    end

    // Decision 10 has no group and one register.
    (* keep *) logic end_enable;
    logic            end_clk;
    logic            last_decision;

    assign end_enable = running && cycle == LAST_CYCLE;

    sar_fall_gate end_gate (
        .clk       (clk),
        .enable    (end_enable),
        .gated_clk (end_clk)
    );

    always_ff @(posedge end_clk or negedge rst_n) begin
        if (!rst_n) last_decision <= 1'b0;
        else        last_decision <= comp_q;
    end

    // ---------------------------------------------------------------------------
    // Bottom-plate drivers
    // ---------------------------------------------------------------------------
    // Park and restore steps, one register for both sides, clocked in park
    // and wake-up alone. It holds the groups that are back on VREFR, so that
    // its reset value, every plate on VSS, needs no inverter after it; in RUN
    // every group is restored and the pairs alone drive the plates.
    (* keep *) logic plate_enable;
    logic            [4:0] plate_clk;
    logic            [9:0] next_restored;
    logic            [9:0] restored;

    assign plate_enable = (mode == PARK || mode == WAKE);

    always_comb begin
        if (mode == PARK)  next_restored = restored & ~park_mask;
        else if (!pd_held) next_restored = ~restore_mask;
        else               next_restored = restored;
    end

    // A gate for each two groups and no clock tree: a tree's two buf_4 put
    // these DAC outputs 0.35 ns behind the pairs', and one gate for five or
    // ten groups gave clock edges of 0.19 and 0.66 ns (slow library, routed).
    for (genvar slice = 0; slice < 5; slice++) begin : plate_slice
        logic [1:0] restored_pair;

        sar_fall_gate plate_gate (
            .clk       (clk),
            .enable    (plate_enable),
            .gated_clk (plate_clk[slice])
        );

        always_ff @(posedge plate_clk[slice] or negedge rst_n) begin
            if (!rst_n) restored_pair <= '0;
            else        restored_pair <= next_restored[2*slice +: 2];
        end

        assign restored[2*slice +: 2] = restored_pair;
    end

    // No edge moves both inputs of a DAC output in opposite directions: the
    // pairs are written only in RUN, with every group restored, and cleared
    // in RUN or in the last park cycle, with every group parked.
    assign dac_p = lower_p | ~restored;
    assign dac_n = lower_n | ~restored;

    // ---------------------------------------------------------------------------
    // Code
    // ---------------------------------------------------------------------------
    // The code follows the DAC: a group counts half its weight for each side
    // that it left on VREFR, so a late Q that lowered both sides or neither
    // counts what the CDAC did. It is written as one sum, not a chain of
    // conditional additions, since it has only half a cycle after decision 9.
    logic [9:0] dac_code;

    always_comb begin
        dac_code = '0;
        for (int k = 0; k < 10; k++)
            dac_code = dac_code + (weight(4'(k)) >> 1) * (10'(lower_p[k]) + 10'(!lower_n[k]));
    end

    // The pairs clear at the falling edge of cycle 14, so their sum is taken
    // half a cycle before, at the rising edge that ends cycle 13. Decision
    // 9's enable changes only while CLK is high, so the code clock is a
    // plain OR.
    logic       code_clk;
    logic [9:0] code;

    assign code_clk = clk | ~decision_enable[9];

    always_ff @(posedge code_clk or negedge rst_n) begin
        if (!rst_n) code <= '0;
        else        code <= dac_code;
    end

    // ---------------------------------------------------------------------------
    // Output register
    // ---------------------------------------------------------------------------
    // A conversion is complete once decision 10 is captured. The flag is taken
    // at that falling edge and not cleared by PD, so DONE and the output
    // clock's enable never move next to a rising edge: PD before that edge
    // aborts the conversion, PD after it lets the conversion finish with a
    // whole DONE. The enable changes only while CLK is low, so the output
    // clock is a plain AND.
    logic complete;
    logic output_clk;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) complete <= 1'b0;
        else        complete <= running && !pd_held && cycle == LAST_CYCLE;
    end

    assign output_clk = clk & complete;

    always_ff @(posedge output_clk or negedge rst_n) begin
        if (!rst_n) dout <= '0;
        else        dout <= code + 10'(last_decision);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) done <= 1'b0;
        else        done <= complete;
    end
endmodule
