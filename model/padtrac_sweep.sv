`timescale 1ns / 1fs

// phase sweep of the model at one output voltage
module padtrac_sweep;

    `include "model_parameters.svh"

    localparam real PERIOD = 1e9 / 37.1e6;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic park = 1'b0;
    real vout = 0.0;
    logic up, dn;
    real i_pump, q_cycle;

    padtrac_model #(
        .I_UP_LOW(I_UP_LOW), .I_UP_MID(I_UP_MID), .I_UP_HIGH(I_UP_HIGH),
        .I_DN_LOW(I_DN_LOW), .I_DN_MID(I_DN_MID), .I_DN_HIGH(I_DN_HIGH),
        .Q_INJ_LOW(Q_INJ_LOW), .Q_INJ_MID(Q_INJ_MID), .Q_INJ_HIGH(Q_INJ_HIGH),
        .LEAD_1(LEAD_1), .LEAD_2(LEAD_2), .LEAD_3(LEAD_3), .LEAD_4(LEAD_4),
        .Q_UP_1_LOW(Q_UP_1_LOW), .Q_UP_1_MID(Q_UP_1_MID), .Q_UP_1_HIGH(Q_UP_1_HIGH),
        .Q_UP_2_LOW(Q_UP_2_LOW), .Q_UP_2_MID(Q_UP_2_MID), .Q_UP_2_HIGH(Q_UP_2_HIGH),
        .Q_UP_3_LOW(Q_UP_3_LOW), .Q_UP_3_MID(Q_UP_3_MID), .Q_UP_3_HIGH(Q_UP_3_HIGH),
        .Q_UP_4_LOW(Q_UP_4_LOW), .Q_UP_4_MID(Q_UP_4_MID), .Q_UP_4_HIGH(Q_UP_4_HIGH),
        .Q_DN_1_LOW(Q_DN_1_LOW), .Q_DN_1_MID(Q_DN_1_MID), .Q_DN_1_HIGH(Q_DN_1_HIGH),
        .Q_DN_2_LOW(Q_DN_2_LOW), .Q_DN_2_MID(Q_DN_2_MID), .Q_DN_2_HIGH(Q_DN_2_HIGH),
        .Q_DN_3_LOW(Q_DN_3_LOW), .Q_DN_3_MID(Q_DN_3_MID), .Q_DN_3_HIGH(Q_DN_3_HIGH),
        .Q_DN_4_LOW(Q_DN_4_LOW), .Q_DN_4_MID(Q_DN_4_MID), .Q_DN_4_HIGH(Q_DN_4_HIGH),
        .I_LEAK_LOW(I_LEAK_LOW), .I_LEAK_MID(I_LEAK_MID), .I_LEAK_HIGH(I_LEAK_HIGH),
        .T_OV_UP(T_OV_UP), .T_OV_DN(T_OV_DN), .MISMATCH(MISMATCH)
    ) dut (
        .ref_clk(ref_clk), .div_clk(div_clk), .park(park), .vout(vout),
        .up(up), .dn(dn), .i_pump(i_pump), .q_cycle(q_cycle)
    );

    string steps_file, trace_file;
    integer steps, trace, cycles, status;
    real phase, last_phase;
    logic have_last = 1'b0;

    // One reference cycle, from a falling REF edge to the next. The cycle
    // before is read a quarter period in, ahead of any edge of this one, and
    // written as "charge phase_ps charge_C".
    task automatic cycle(input real phase_ns, input logic record);
        fork
            begin
                #(PERIOD / 2.0) ref_clk = 1'b1;
                #(PERIOD / 2.0) ref_clk = 1'b0;
            end
            begin
                #(PERIOD / 2.0 + phase_ns) div_clk = 1'b1;
                #(PERIOD / 4.0) div_clk = 1'b0;
            end
            begin
                #(PERIOD / 4.0);
                if (record) $display("charge %.3f %.9e", last_phase * 1e3, q_cycle);
            end
        join
    endtask

    // +trace=FILE: each change of the pump current as "time_ns current_A"
    always @(i_pump) if (trace) $fdisplay(trace, "%.6f %.9e", $realtime, i_pump);

    initial begin
        if (!$value$plusargs("vout=%f", vout)) $fatal(1, "no +vout");
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "no +cycles");
        if (!$value$plusargs("steps=%s", steps_file)) $fatal(1, "no +steps");
        steps = $fopen(steps_file, "r");
        if (!steps) $fatal(1, "cannot open %s", steps_file);
        trace = 0;
        if ($value$plusargs("trace=%s", trace_file)) begin
            trace = $fopen(trace_file, "w");
            if (!trace) $fatal(1, "cannot open %s", trace_file);
        end

        if (trace) $fdisplay(trace, "%.6f %.9e", $realtime, i_pump);
        while ($fscanf(steps, "%f\n", phase) == 1) begin
            if (phase > 0.45 * PERIOD * 1e3 || phase < -0.45 * PERIOD * 1e3)
                $fatal(1, "phase step %f ps outside the cycle", phase);
            for (integer k = 0; k < cycles; k++) begin
                cycle(phase * 1e-3, have_last && k == 0);
                have_last = 1'b1;
            end
            last_phase = phase * 1e-3;
        end
        if (!$feof(steps)) $fatal(1, "unreadable line in %s", steps_file);
        cycle(0.0, have_last);
        if (trace) $fclose(trace);
        $finish;
    end

endmodule
