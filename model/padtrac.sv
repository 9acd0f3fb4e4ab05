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
    // the REF and DIV edges together and with UP or DN leading by LEAD_1 to
    // LEAD_4 (ns)
    parameter real Q_INJ_LOW = 0.0,
    parameter real Q_INJ_MID = 0.0,
    parameter real Q_INJ_HIGH = 0.0,
    parameter real LEAD_1 = 0.1,
    parameter real LEAD_2 = 0.35,
    parameter real LEAD_3 = 1.5,
    parameter real LEAD_4 = 3.0,
    parameter real Q_UP_1_LOW = 0.0,
    parameter real Q_UP_1_MID = 0.0,
    parameter real Q_UP_1_HIGH = 0.0,
    parameter real Q_UP_2_LOW = 0.0,
    parameter real Q_UP_2_MID = 0.0,
    parameter real Q_UP_2_HIGH = 0.0,
    parameter real Q_UP_3_LOW = 0.0,
    parameter real Q_UP_3_MID = 0.0,
    parameter real Q_UP_3_HIGH = 0.0,
    parameter real Q_UP_4_LOW = 0.0,
    parameter real Q_UP_4_MID = 0.0,
    parameter real Q_UP_4_HIGH = 0.0,
    parameter real Q_DN_1_LOW = 0.0,
    parameter real Q_DN_1_MID = 0.0,
    parameter real Q_DN_1_HIGH = 0.0,
    parameter real Q_DN_2_LOW = 0.0,
    parameter real Q_DN_2_MID = 0.0,
    parameter real Q_DN_2_HIGH = 0.0,
    parameter real Q_DN_3_LOW = 0.0,
    parameter real Q_DN_3_MID = 0.0,
    parameter real Q_DN_3_HIGH = 0.0,
    parameter real Q_DN_4_LOW = 0.0,
    parameter real Q_DN_4_MID = 0.0,
    parameter real Q_DN_4_HIGH = 0.0,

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

    function automatic real between(input real x, input real x0, input real x1, input real y0, input real y1);
        return y0 + (x - x0) * (y1 - y0) / (x1 - x0);
    endfunction

    // injected charge after one source led the other by lead ns (UP if
    // positive), linear between the tabulated leads and held beyond the last
    function automatic real injected(input real lead, input real v);
        real size, q0, q1, q2, q3, q4;
        size = lead < 0.0 ? -lead : lead;
        q0 = over_window(v, Q_INJ_LOW, Q_INJ_MID, Q_INJ_HIGH);
        if (lead >= 0.0) begin
            q1 = over_window(v, Q_UP_1_LOW, Q_UP_1_MID, Q_UP_1_HIGH);
            q2 = over_window(v, Q_UP_2_LOW, Q_UP_2_MID, Q_UP_2_HIGH);
            q3 = over_window(v, Q_UP_3_LOW, Q_UP_3_MID, Q_UP_3_HIGH);
            q4 = over_window(v, Q_UP_4_LOW, Q_UP_4_MID, Q_UP_4_HIGH);
        end else begin
            q1 = over_window(v, Q_DN_1_LOW, Q_DN_1_MID, Q_DN_1_HIGH);
            q2 = over_window(v, Q_DN_2_LOW, Q_DN_2_MID, Q_DN_2_HIGH);
            q3 = over_window(v, Q_DN_3_LOW, Q_DN_3_MID, Q_DN_3_HIGH);
            q4 = over_window(v, Q_DN_4_LOW, Q_DN_4_MID, Q_DN_4_HIGH);
        end
        if (size <= LEAD_1) return between(size, 0.0, LEAD_1, q0, q1);
        if (size <= LEAD_2) return between(size, LEAD_1, LEAD_2, q1, q2);
        if (size <= LEAD_3) return between(size, LEAD_2, LEAD_3, q2, q3);
        if (size <= LEAD_4) return between(size, LEAD_3, LEAD_4, q3, q4);
        return q4;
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
