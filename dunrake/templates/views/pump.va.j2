// {{ head }}
// Behavioural model of the excitation charge pump: "Voltage Control Ratiometric Readout Technique
// with Improved Dynamic Range and Power-efficiency for Open-loop MEMS Capacitive Accelerometer",
// Section III-A, eq. 8, V_EXE(FL) = (N + 1) VDD / (1 + N C_L / C_CP), times the drawn pump's ratio.
// The derivation is in dunrake/views/pump_model.py. Valid for the switched load of the pump's load
// bench at clock_hz: the load is reset in the clock's low half and connected in its high half.
// {{ source }}
// Ports: vdd vss clk vexe, as the subcircuit pump.

`include "disciplines.vams"

module pump_model(vdd, vss, clk, vexe);
    inout vdd, vss, clk, vexe;
    electrical vdd, vss, clk, vexe;

    // ---- the drawn pump's figures
    parameter real c_cp = {{ c_cp }} from (0:inf);          // pumping capacitor, F
    parameter real clock_hz = {{ clock_hz }} from (0:inf);  // clock frequency, Hz
    parameter real ratio = {{ ratio }} from (0:inf);        // extracted V_EXE / eq. 8
    parameter integer stages = {{ stages }} from [2:inf);   // N

    real v_open;        // the unloaded output, (N + 1) VDD times the ratio
    real g_refresh;     // the refresh conductance of the clock's low half
    real i_refresh;     // charge a second moved into vexe

    analog begin
        v_open = (stages + 1) * ratio * V(vdd, vss);
        // 1/N of the gap to v_open restored each low half (T/2): exp(-g T / (2 C_CP)) = (N - 1) / N
        g_refresh = 2 * clock_hz * c_cp * ln(stages / (stages - 1.0));
        if (V(clk, vss) < 0.5 * V(vdd, vss))
            i_refresh = g_refresh * (v_open - V(vexe, vss));
        else
            i_refresh = 0;
        // vexe holds its charge on C_CP and receives the refresh
        I(vexe, vss) <+ c_cp * ddt(V(vexe, vss)) - i_refresh;
        // each unit of charge moved into vexe is drawn N + 1 times from the supply: the stage input
        // and the N clock drivers
        I(vdd, vss) <+ (stages + 1) * i_refresh;
    end
endmodule
