// ----------------------------------------------------------------
// switch_matrix_model.sv  2:1 series-parallel stage, charge per phase
// ----------------------------------------------------------------
`timescale 1ns/1ps

module switch_matrix_model #(
    parameter real C_FLY    = 100e-12,
    parameter real C_OUTPUT = 300e-12,
    parameter real C_PLATE  = 466.8e-15,
    parameter real R_LOOP   = 20.0,
    parameter real E_DRIVE  = 2.5e-12,
    parameter real Q_RETURN = 0.0,
    parameter real V_START  = 0.0
) (
    input  logic phase_b,
    input  real  vin,
    input  real  load_current,
    input  real  load_capacitance,
    input  logic ck,
    output real  vout,
    output real  energy_vin,
    output real  energy_load,
    output real  energy_stored,
    output real  vout_integral
);
    // The shortest loop resistance that keeps the time constants finite
    localparam real R_LEAST = 1e-3;

    // ------------------------------------------------------------ state
    // v1 and v2 are the voltages across C1 and C2. In phase A, C1 sits
    // between VIN and VOUT and C2 between VOUT and VSS; phase B swaps them.
    real  v1         = V_START;
    real  v2         = V_START;
    real  v_out      = V_START;
    real  supplied   = 0.0;
    real  delivered  = 0.0;
    real  area       = 0.0;
    real  last_time  = 0.0;
    real  supply     = 0.0;
    real  current    = 0.0;
    real  c_node     = C_OUTPUT;
    logic in_phase_b = 1'b0;

    // ------------------------------------------------------------ one interval
    // Both fly capacitors feed VOUT through a loop of two switches. With x1
    // and x2 the loop voltages, their sum s and difference d decay as
    //   ds/dt = -s / tau_s + 2 I / C_node,  1/tau_s = (1/C_fly + 2/C_node) / R
    //   dd/dt = -d / tau_d,                 tau_d   = R C_fly
    // and each loop moves its charge into VOUT, the series loop from VIN.
    task automatic advance(input real now);
        real dt, r, tau_s, tau_d, s0, d0, s_end, decay_s, decay_d;
        real q_sum, q_difference, q1, q2, q_sum_integral;
        real x1, x2, v_area;

        dt = (now - last_time) * 1e-9;
        if (dt <= 0.0) return;
        r     = (R_LOOP > R_LEAST) ? R_LOOP : R_LEAST;
        tau_s = r / (1.0 / C_FLY + 2.0 / c_node);
        tau_d = r * C_FLY;

        x1 = in_phase_b ? v1 - v_out : supply - v1 - v_out;
        x2 = in_phase_b ? supply - v2 - v_out : v2 - v_out;
        s0 = x1 + x2;
        d0 = x1 - x2;
        s_end   = 2.0 * current * tau_s / c_node;
        decay_s = 1.0 - $exp(-dt / tau_s);
        decay_d = 1.0 - $exp(-dt / tau_d);

        // charge into VOUT over the interval, and its running integral
        q_sum        = (s_end * dt + (s0 - s_end) * tau_s * decay_s) / r;
        q_difference = d0 * tau_d * decay_d / r;
        q_sum_integral = (s_end * dt * dt / 2.0 + (s0 - s_end) * tau_s * (dt - tau_s * decay_s)) / r;
        q1 = (q_sum + q_difference) / 2.0;
        q2 = (q_sum - q_difference) / 2.0;

        // series loop draws from VIN and charges its capacitor; the
        // parallel loop discharges its own
        if (in_phase_b) begin
            v1 = v1 - q1 / C_FLY;
            v2 = v2 + q2 / C_FLY;
            supplied = supplied + supply * q2;
        end else begin
            v1 = v1 + q1 / C_FLY;
            v2 = v2 - q2 / C_FLY;
            supplied = supplied + supply * q1;
        end

        // load energy from the integral of VOUT over the interval
        v_area    = v_out * dt + (q_sum_integral - current * dt * dt / 2.0) / c_node;
        area      = area + v_area;
        delivered = delivered + current * v_area;
        v_out = v_out + (q_sum - current * dt) / c_node;
        last_time = now;
    endtask

    // ------------------------------------------------------------ phase edges
    // At each edge one bottom plate rises from VSS to VOUT and takes its
    // charge from the output node, and the top-gate drivers hand part of
    // their charge to VOUT. The drive energy of a period is booked at its
    // first edge.
    task automatic swap(input logic to_phase_b);
        advance($realtime);
        v_out = v_out + (Q_RETURN / 2.0 - C_PLATE * v_out) / c_node;
        if (to_phase_b) supplied = supplied + E_DRIVE;
        in_phase_b = to_phase_b;
    endtask

    always @(phase_b)
        if (phase_b !== in_phase_b && !$isunknown(phase_b)) swap(phase_b);

    // ------------------------------------------------------------ inputs
    // The node advances at every clock edge, so the samplers read VOUT at
    // the edge, and with the old load before any input changes.
    always @(ck) advance($realtime);

    // C1 starts at its phase-A level once VIN is known.
    always @(load_current or load_capacitance or vin) begin
        advance($realtime);
        if ($realtime == 0.0) v1 = vin - V_START;
        supply  = vin;
        current = load_current;
        c_node  = C_OUTPUT + load_capacitance;
    end

    // ------------------------------------------------------------ outputs
    assign vout          = v_out;
    assign energy_vin    = supplied;
    assign energy_load   = delivered;
    assign energy_stored = 0.5 * c_node * v_out * v_out + 0.5 * C_FLY * (v1 * v1 + v2 * v2);
    assign vout_integral = area;
endmodule
