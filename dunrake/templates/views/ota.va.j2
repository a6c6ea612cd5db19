// {{ head }}
// Behavioural model of the folded-cascode OTA (subcircuit ota), the amplifier of the OSA-CLS DCV of
// "Voltage Control Ratiometric Readout Technique with Improved Dynamic Range and Power-efficiency for
// Open-loop MEMS Capacitive Accelerometer" (Section III-C, Fig. 8). One stage, as the folded cascode:
// a transconductance into the output's own resistance r_out, so the dominant pole is r_out against
// the load (p1 = 1 / (2 pi r_out C_load)); one more pole p2 ahead of it; the output held between
// v_out_low and v_out_high by a tanh; the input offset vos; the supply current mirrored from ibias.
// The fit is in dunrake/views/ota_model.py.
// {{ source }}
// Ports: vdd vss inp inn out ibias, as the subcircuit ota; out is a high-impedance current output.

`include "disciplines.vams"
`include "constants.vams"

module ota_model(vdd, vss, inp, inn, out, ibias);
    inout vdd, vss, inp, inn, out, ibias;
    electrical vdd, vss, inp, inn, out, ibias;
    electrical x;       // the unclipped output a0 (vid - vos) behind the second pole, V above vss

    // ---- gain and poles
    parameter real a0 = {{ a0 }} from (0:inf);            // incremental gain at the middle of the range
    parameter real r_out = {{ r_out }} from (0:inf);      // output resistance, ohm
    parameter real p2 = {{ p2 }} from (0:inf);            // second pole, Hz
    parameter real r_x = 1e3 from (0:inf);                // second pole's node: r_x against its capacitor
    // ---- output range: the incremental gain is a0 / 10 at each end (V above vss)
    parameter real v_out_low = {{ v_out_low }};
    parameter real v_out_high = {{ v_out_high }} from (v_out_low:inf);
    // ---- input offset: out is at the middle of the range when V(inp) - V(inn) = vos
    parameter real vos = {{ vos }};
    // ---- bias and supply
    parameter real i_supply = {{ i_supply }} from (0:inf);    // vdd pin plus the reference into ibias, A
    parameter real i_ref = {{ i_ref }} from (0:inf);          // the reference the figures were run with, A
    parameter real v_ibias = {{ v_ibias }} from (0:inf);      // ibias at i_ref, V above vss

    real v_mid, v_half, bias;

    analog begin
        // gain a0 sech^2 falls to a0 / 10 where tanh^2 = 0.9: the range ends at v_half sqrt(0.9)
        v_mid = (v_out_high + v_out_low) / 2;
        v_half = (v_out_high - v_out_low) / 2 / sqrt(0.9);
        // second pole: x follows a0 (vid - vos) through r_x and 1 / (2 pi p2 r_x)
        I(x, vss) <+ (V(x, vss) - a0 * (V(inp, inn) - vos)) / r_x;
        I(x, vss) <+ ddt(V(x, vss)) / (2 * `M_PI * p2 * r_x);
        // output: Norton source of the clipped x behind r_out; a0 / r_out is its transconductance
        I(out, vss) <+ (V(out, vss) - v_mid - v_half * tanh(V(x, vss) / v_half)) / r_out;
        // ibias takes the reference as a resistor to vss; the supply current follows it as a mirror
        bias = V(ibias, vss) / v_ibias;
        I(ibias, vss) <+ i_ref * bias;
        I(vdd, vss) <+ (i_supply - i_ref) * bias;
    end
endmodule
