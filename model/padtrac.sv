`timescale 1ns / 1fs

// Real-number model of the detector and pump. Currents in A, charge in C,
// times in ns. Each table holds one value at each of the three output voltages
// of the parameter runs and is interpolated linearly between them.
module padtrac_model #(
    parameter real V_LOW = 0.45,
    parameter real V_MID = 0.8,
    parameter real V_HIGH = 1.15,

    // source currents with the source held on
    parameter real I_UP_LOW = 100e-6,
    parameter real I_UP_MID = 100e-6,
    parameter real I_UP_HIGH = 100e-6,
    parameter real I_DN_LOW = 100e-6,
    parameter real I_DN_MID = 100e-6,
    parameter real I_DN_HIGH = 100e-6,

    // charge injected while both sources are on, beyond their currents, with
    // the REF and DIV edges together
    parameter real Q_INJ_LOW = 0.0,
    parameter real Q_INJ_MID = 0.0,
    parameter real Q_INJ_HIGH = 0.0,

    // the same with UP or DN leading by much more than its source's settling
    // time after turn-on
    parameter real Q_APART_UP_LOW = 0.0,
    parameter real Q_APART_UP_MID = 0.0,
    parameter real Q_APART_UP_HIGH = 0.0,
    parameter real Q_APART_DN_LOW = 0.0,
    parameter real Q_APART_DN_MID = 0.0,
    parameter real Q_APART_DN_HIGH = 0.0,
    parameter real T_SETTLE_UP_LOW = 0.4,
    parameter real T_SETTLE_UP_MID = 0.4,
    parameter real T_SETTLE_UP_HIGH = 0.4,
    parameter real T_SETTLE_DN_LOW = 0.4,
    parameter real T_SETTLE_DN_MID = 0.4,
    parameter real T_SETTLE_DN_HIGH = 0.4,

    // current into OUT with both sources off
    parameter real I_LEAK_LOW = 0.0,
    parameter real I_LEAK_MID = 0.0,
    parameter real I_LEAK_HIGH = 0.0,

    // minimum pulses from the later edge, set by the starved reset path
    parameter real T_OV_UP = 0.6,
    parameter real T_OV_DN = 0.6,

    // UP/DN mismatch (I_UP - I_DN) / mean, added to the tables
    parameter real MISMATCH = 0.0
) (
    input logic ref_clk,
    input logic div_clk,
    input logic park,
    input real vout,
    output logic up = 1'b0,
    output logic dn = 1'b0,
    output real i_pump = 0.0,
    output real q_cycle = 0.0
);

    localparam real T_BOTH = (T_OV_UP < T_OV_DN) ? T_OV_UP : T_OV_DN;

    function automatic real over_window(input real v, input real low, input real mid, input real high);
        if (v < V_MID)
            return mid + (v - V_MID) * (mid - low) / (V_MID - V_LOW);
        return mid + (v - V_MID) * (high - mid) / (V_HIGH - V_MID);
    endfunction

    // injected charge after one source led the other by lead ns (UP if positive)
    function automatic real injected(input real lead, input real v);
        real together, apart, settle;
        together = over_window(v, Q_INJ_LOW, Q_INJ_MID, Q_INJ_HIGH);
        if (lead >= 0.0) begin
            apart = over_window(v, Q_APART_UP_LOW, Q_APART_UP_MID, Q_APART_UP_HIGH);
            settle = over_window(v, T_SETTLE_UP_LOW, T_SETTLE_UP_MID, T_SETTLE_UP_HIGH);
        end else begin
            apart = over_window(v, Q_APART_DN_LOW, Q_APART_DN_MID, Q_APART_DN_HIGH);
            settle = over_window(v, T_SETTLE_DN_LOW, T_SETTLE_DN_MID, T_SETTLE_DN_HIGH);
        end
        return together + (apart - together) * (1.0 - $exp(-(lead < 0.0 ? -lead : lead) / settle));
    endfunction

    real q_overlap = 0.0;

    function automatic real current(input logic up_on, input logic dn_on, input real v);
        real i_up, i_dn;
        i_up = (1.0 + MISMATCH / 2.0) * over_window(v, I_UP_LOW, I_UP_MID, I_UP_HIGH);
        i_dn = (1.0 - MISMATCH / 2.0) * over_window(v, I_DN_LOW, I_DN_MID, I_DN_HIGH);
        if (!up_on && !dn_on)
            return over_window(v, I_LEAK_LOW, I_LEAK_MID, I_LEAK_HIGH);
        if (up_on && dn_on)
            return i_up - i_dn + q_overlap / (T_BOTH * 1e-9);
        return up_on ? i_up : -i_dn;
    endfunction

    // tri-state detector
    always @(posedge ref_clk) if (!park) up <= 1'b1;
    always @(posedge div_clk) if (!park) dn <= 1'b1;

    always @(posedge (up & dn)) begin
        up <= #(T_OV_UP) 1'b0;
        dn <= #(T_OV_DN) 1'b0;
    end

    always @(posedge park) begin
        up <= 1'b0;
        dn <= 1'b0;
    end

    // charge, integrated piecewise between events
    real q_running = 0.0;
    realtime t_last = 0.0;

    task automatic integrate();
        q_running += i_pump * ($realtime - t_last) * 1e-9;
        t_last = $realtime;
    endtask

    // The overlap charge is set in the same process as the current, when the
    // second source turns on, to avoid a race between the two.
    realtime t_up = 0.0;
    realtime t_dn = 0.0;
    logic up_was = 1'b0;
    logic dn_was = 1'b0;

    always @(up, dn, vout) begin
        integrate();
        if (up && !up_was) t_up = $realtime;
        if (dn && !dn_was) t_dn = $realtime;
        if (up && dn && !(up_was && dn_was)) q_overlap = injected(t_dn - t_up, vout);
        up_was = up;
        dn_was = dn;
        i_pump = current(up, dn, vout);
    end

    // a reference cycle runs from one falling REF edge to the next, which
    // centres it on the rising edge at a 50 % duty cycle
    always @(negedge ref_clk) begin
        integrate();
        q_cycle = q_running;
        q_running = 0.0;
    end

endmodule
