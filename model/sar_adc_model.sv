// =============================================================================
// sar_adc_model.sv  Real-number model of the SAR ADC macro
// =============================================================================

`timescale 1ns / 1ps

module sar_adc_model #(
    parameter int WAKE_CYCLES = 32
) (
    input  real        vinp,
    input  real        vinn,
    input  real        vref,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    output logic [9:0] dout,
    output logic       done
);
    localparam real BOLTZMANN = 1.380649e-23;

    // -------------------------------------------------------------------------
    // Block parameters
    // -------------------------------------------------------------------------
    // Defaults are the drawn unit's nominal values with an ideal rail and
    // switches; load_parameters replaces them with a corner's block runs.
    // c_rail at 0 holds the rail at VREF.
    real c_group [10] = '{240 * 4.1e-15, 128 * 4.1e-15, 64 * 4.1e-15, 40 * 4.1e-15,
                          16 * 4.1e-15, 8 * 4.1e-15, 8 * 4.1e-15, 4 * 4.1e-15,
                          2 * 4.1e-15, 1 * 4.1e-15};
    real c_dummy              = 4.1e-15;
    real c_parasitic          = 40e-15;
    real c_ground [10]        = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real c_bottom_rail [10]   = '{0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0};
    real c_coupling [10][10];
    real c_rail               = 0.0;
    real return_excess        = 0.0;
    real hold_ohm             = 100.0;
    real hold_open_charge     = 0.0;
    real hold_close_charge    = 0.0;
    real pin_ohm              = 200.0;     // reference source of the benches
    real pin_cap              = 2e-12;
    real sample_gain          = 1.0;
    real sample_offset_v      = 0.0;
    real offset_v             = 0.0;
    real noise_v_rms          = 0.0;
    real temp_c               = 27.0;
    real decide_ns            = 1.0;
    bit  noise_on             = 1'b0;
    int  seed                 = 1;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    logic       sample;
    logic       cmp_clk;
    logic [9:0] dac_p;
    logic [9:0] dac_n;
    logic       hold_en;
    logic       rail_en;
    logic       comp_q = 1'b0;

    sar_sequencer #(.WAKE_CYCLES(WAKE_CYCLES)) sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .pd      (pd),
        .comp_q  (comp_q),
        .sample  (sample),
        .cmp_clk (cmp_clk),
        .dac_p   (dac_p),
        .dac_n   (dac_n),
        .hold_en (hold_en),
        .rail_en (rail_en),
        .dout    (dout),
        .done    (done)
    );

    // -------------------------------------------------------------------------
    // Capacitance network of both sides and the rail
    // -------------------------------------------------------------------------
    // Index 0 is the P side, 1 the N side. Each top plate couples to each
    // group's bottom plate (c_group), to the rail through the dummy unit
    // (c_dummy) and to ground (c_parasitic). Each bottom plate couples to
    // ground (c_ground), to the rail (c_bottom_rail) and to the other bottom
    // plates of its side (c_coupling); it sits on the rail or on ground. The
    // rail and every raised bottom plate form one node, whose charge is kept
    // except for the hold switch's current:
    //   Q_top  = C_top V_top - a V_rail
    //   Q_rail = C_cut V_rail - a_P V_top,P - a_N V_top,N
    // with a the top plate's capacitance to that node and C_cut the node's
    // capacitance to everything outside it. A lowered plate takes its charge
    // to ground, and a raised one brings its charge at ground into the node.
    // A returning plate's drivers draw return_excess times its charge to the
    // top plate and ground beside that, from the block run's return.
    logic [9:0] lowered [2];
    real        coupling [2];       // a of each side
    real        cut [2];            // each side's part of C_cut
    real        top_capacitance;    // C_top
    real        top_volts [2];
    real        top_charge [2];
    real        rail_charge;
    real        rail_volts;
    real        pin_volts;
    bit         tracking;
    bit         joined;
    bit         ready = 1'b0;
    realtime    last_time;

    function automatic real top_coupling(input logic [9:0] low);
        top_coupling = c_dummy;
        for (int k = 0; k < 10; k++) if (!low[k]) top_coupling += c_group[k];
    endfunction

    // capacitance from the rail's node to all outside it, one side
    function automatic real side_cut(input logic [9:0] low);
        side_cut = top_coupling(low);
        for (int k = 0; k < 10; k++) begin
            if (low[k]) side_cut += c_bottom_rail[k];
            else begin
                side_cut += c_ground[k];
                for (int l = 0; l < 10; l++) if (low[l]) side_cut += c_coupling[k][l];
            end
        end
    endfunction

    // charge on bottom plate k, on the rail or on ground as low says
    function automatic real plate_charge(input int k, input logic [9:0] low, input real top,
                                         input real rail);
        if (!low[k]) begin
            plate_charge = rail * (c_group[k] + c_ground[k]) - c_group[k] * top;
            for (int l = 0; l < 10; l++) if (low[l]) plate_charge += rail * c_coupling[k][l];
        end else begin
            plate_charge = -c_group[k] * top - rail * c_bottom_rail[k];
            for (int l = 0; l < 10; l++) if (!low[l]) plate_charge -= rail * c_coupling[k][l];
        end
    endfunction

    // X from reset counts as on the rail
    function automatic logic [9:0] known_low(input logic [9:0] dac);
        for (int k = 0; k < 10; k++) known_low[k] = (dac[k] === 1'b1);
    endfunction

    function automatic void set_lowered(input logic [9:0] low_p, input logic [9:0] low_n);
        lowered[0] = low_p;
        lowered[1] = low_n;
        for (int side = 0; side < 2; side++) begin
            coupling[side] = top_coupling(lowered[side]);
            cut[side]      = side_cut(lowered[side]);
        end
    endfunction

    function automatic real input_volts(input int side);
        return (side == 0) ? vinp : vinn;
    endfunction

    // rail capacitance that the hold switch charges
    function automatic real rail_load();
        rail_load = c_rail + cut[0] + cut[1];
        if (!tracking)
            for (int side = 0; side < 2; side++) rail_load -= coupling[side] ** 2 / top_capacitance;
    endfunction

    // node voltages from the charges
    function automatic void node_voltages();
        real charge;

        if (c_rail == 0.0) rail_volts = vref;
        else begin
            charge = rail_charge;
            for (int side = 0; side < 2; side++)
                charge += coupling[side] * (tracking ? input_volts(side)
                                                     : top_charge[side] / top_capacitance);
            rail_volts = charge / rail_load();
        end
        for (int side = 0; side < 2; side++)
            top_volts[side] = tracking ? input_volts(side)
                                       : (top_charge[side] + coupling[side] * rail_volts) / top_capacitance;
    endfunction

    function automatic void start_rail();
        top_capacitance = c_dummy + c_parasitic;
        for (int k = 0; k < 10; k++) top_capacitance += c_group[k];
        pin_volts  = vref;
        rail_volts = vref;
        tracking   = 1'b1;
        joined     = (hold_en === 1'b1);
        set_lowered(known_low(dac_p), known_low(dac_n));
        rail_charge = rail_load() * vref;
        for (int side = 0; side < 2; side++) begin
            top_volts[side]  = input_volts(side);
            top_charge[side] = top_capacitance * top_volts[side] - coupling[side] * vref;
            rail_charge     -= coupling[side] * top_volts[side];
        end
        last_time = $realtime;
    endfunction

    // -------------------------------------------------------------------------
    // Rail recharge between events
    // -------------------------------------------------------------------------
    // With the hold switch on, rail and pin relax together:
    //   d/dt [V_rail, V_pin] = A [V_rail, V_pin] + b,   A = [[-g/C, g/C],
    //                                                    [g/C_pin, -(g + g_pin)/C_pin]]
    // solved exactly from the eigenvalues of A; with it off the rail keeps
    // its charge and the pin returns to VREF alone.
    function automatic void advance();
        real span;
        real load;
        real g;
        real g_pin;
        real a00;
        real a01;
        real a10;
        real a11;
        real half_trace;
        real root;
        real fast;
        real slow;
        real e_fast;
        real e_slow;
        real x0;
        real x1;
        real rail_next;

        span = ($realtime - last_time) * 1e-9;
        last_time = $realtime;
        if (span <= 0.0 || c_rail == 0.0) return;

        g_pin = 1.0 / pin_ohm;
        x0    = rail_volts - vref;
        x1    = pin_volts - vref;
        if (!joined) begin
            pin_volts = vref + x1 * $exp(-span * g_pin / pin_cap);
            return;
        end

        load       = rail_load();
        g          = 1.0 / hold_ohm;
        a00        = -g / load;
        a01        = g / load;
        a10        = g / pin_cap;
        a11        = -(g + g_pin) / pin_cap;
        half_trace = (a00 + a11) / 2.0;
        root       = $sqrt(half_trace ** 2 - (a00 * a11 - a01 * a10));
        slow       = half_trace + root;
        fast       = half_trace - root;
        e_slow     = $exp(slow * span);
        e_fast     = $exp(fast * span);

        // Sylvester: exp(A t) = (e_slow (A - fast I) - e_fast (A - slow I)) / (slow - fast)
        rail_next = vref + (e_slow * ((a00 - fast) * x0 + a01 * x1)
                            - e_fast * ((a00 - slow) * x0 + a01 * x1)) / (slow - fast);
        pin_volts = vref + (e_slow * (a10 * x0 + (a11 - fast) * x1)
                            - e_fast * (a10 * x0 + (a11 - slow) * x1)) / (slow - fast);
        rail_charge += load * (rail_next - rail_volts);
        node_voltages();
    endfunction

    // -------------------------------------------------------------------------
    // Gaussian draws
    // -------------------------------------------------------------------------
    function automatic real uniform_open();
        int unsigned draw;
        draw = $random(seed);
        return (real'(draw) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian(input real sigma);
        real u1;
        real u2;
        u1 = uniform_open();
        u2 = uniform_open();
        return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------
    // The switches give the top plates the differential input times the
    // sampling gain plus its offset, about the input's common mode.
    real ktc_v_rms;

    always @(sample) if (ready) begin : sampling
        real common;
        real sampled;

        advance();
        if (sample === 1'b1) begin
            tracking = 1'b1;
            node_voltages();
        end else if (tracking) begin
            node_voltages();
            ktc_v_rms    = $sqrt(BOLTZMANN * (temp_c + 273.15) / top_capacitance);
            common       = (vinp + vinn) / 2.0;
            sampled      = sample_gain * (vinp - vinn) + sample_offset_v;
            top_volts[0] = common + sampled / 2.0 + (noise_on ? gaussian(ktc_v_rms) : 0.0);
            top_volts[1] = common - sampled / 2.0 + (noise_on ? gaussian(ktc_v_rms) : 0.0);
            for (int side = 0; side < 2; side++)
                top_charge[side] = top_capacitance * top_volts[side] - coupling[side] * rail_volts;
            tracking = 1'b0;
            node_voltages();
        end
    end

    always @(vinp or vinn) if (ready && tracking) begin
        advance();
        node_voltages();
    end

    // -------------------------------------------------------------------------
    // Bottom plates and hold switch
    // -------------------------------------------------------------------------
    always @(dac_p or dac_n) if (ready) begin : plates
        logic [9:0] next [2];

        advance();
        next[0] = known_low(dac_p);
        next[1] = known_low(dac_n);
        for (int side = 0; side < 2; side++)
            for (int k = 0; k < 10; k++)
                if (next[side][k] != lowered[side][k]) begin
                    if (next[side][k])
                        rail_charge -= plate_charge(k, lowered[side], top_volts[side], rail_volts);
                    else
                        rail_charge += plate_charge(k, lowered[side], top_volts[side], rail_volts)
                                       - return_excess * rail_volts * (c_group[k] + c_ground[k]);
                end
        set_lowered(next[0], next[1]);
        node_voltages();
    end

    // The switch's gate puts charge on the rail at each edge.
    always @(hold_en) if (ready && joined != (hold_en === 1'b1)) begin
        advance();
        joined = (hold_en === 1'b1);
        rail_charge += joined ? hold_close_charge : hold_open_charge;
        node_voltages();
    end

    // -------------------------------------------------------------------------
    // Comparator
    // -------------------------------------------------------------------------
    // Q is 1 when TOPP exceeds TOPN by more than the offset; the SR latch holds
    // it until the next decision.
    real difference;
    bit  comparison;

    always @(posedge cmp_clk) if (ready) begin
        advance();
        node_voltages();
        difference = top_volts[0] - top_volts[1] - offset_v + (noise_on ? gaussian(noise_v_rms) : 0.0);
        comparison = (difference > 0.0);
        comp_q <= #(decide_ns) comparison;
    end

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------
    // One "name value" pair a line, in SI units; an unknown name stops the run.
    // c_coupling takes the two groups' digits, c_coupling01 for groups 0 and 1.
    task automatic load_parameters(input string path);
        int    file;
        int    count;
        string name;
        real   value;
        int    index;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2) begin
                if (!$feof(file)) $fatal(1, "model: unreadable line in %s", path);
            end else if ($sscanf(name, "c_group%d", index) == 1 && index >= 0 && index < 10)
                c_group[index] = value;
            else if ($sscanf(name, "c_ground%d", index) == 1 && index >= 0 && index < 10)
                c_ground[index] = value;
            else if ($sscanf(name, "c_bottom_rail%d", index) == 1 && index >= 0 && index < 10)
                c_bottom_rail[index] = value;
            else if ($sscanf(name, "c_coupling%d", index) == 1 && name.len() == 12
                     && index / 10 != index % 10) begin
                c_coupling[index / 10][index % 10] = value;
                c_coupling[index % 10][index / 10] = value;
            end
            else if (name == "c_dummy")           c_dummy           = value;
            else if (name == "c_parasitic")       c_parasitic       = value;
            else if (name == "c_rail")            c_rail            = value;
            else if (name == "return_excess")     return_excess     = value;
            else if (name == "hold_ohm")          hold_ohm          = value;
            else if (name == "hold_open_charge")  hold_open_charge  = value;
            else if (name == "hold_close_charge") hold_close_charge = value;
            else if (name == "pin_ohm")           pin_ohm           = value;
            else if (name == "pin_cap")           pin_cap           = value;
            else if (name == "sample_gain")       sample_gain       = value;
            else if (name == "sample_offset_v")   sample_offset_v   = value;
            else if (name == "offset_v")          offset_v          = value;
            else if (name == "noise_v_rms")       noise_v_rms       = value;
            else if (name == "temp_c")            temp_c            = value;
            else if (name == "decide_ns")         decide_ns         = value;
            else if (name == "noise_on")          noise_on          = (value != 0.0);
            else if (name == "seed")              seed              = int'(value);
            else $fatal(1, "model: unknown parameter %s in %s", name, path);
        end
        $fclose(file);
        if (c_rail < 0.0 || hold_ohm <= 0.0 || pin_ohm <= 0.0 || pin_cap <= 0.0)
            $fatal(1, "model: rail parameters out of range in %s", path);
    endtask

    // The rail starts 1 ps in, once VREF and the inputs have reached the ports.
    initial begin
        string path;
        for (int k = 0; k < 10; k++)
            for (int l = 0; l < 10; l++) c_coupling[k][l] = 0.0;
        if ($value$plusargs("model_parameters=%s", path)) load_parameters(path);
        #0.001;
        start_rail();
        ready = 1'b1;
    end
endmodule
