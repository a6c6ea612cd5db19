{# Pieces shared by the four behavioural DCV decks of `dunrake study dcv`. #}
{% macro clock(name, on, off) -%}
{# a switch control: 1 V from `on` to `off` us within each period, 0 V otherwise; a window that
   runs over the period's end is drawn as its complement #}
{% if on < off -%}
V{{ name }} {{ name }} 0 PULSE(0 1 {{ '%g' % on }}u {{ edge }} {{ edge }} {{ '%g' % (off - on) }}u {{ '%g' % period_us }}u)
{%- else -%}
V{{ name }} {{ name }} 0 PULSE(1 0 {{ '%g' % off }}u {{ edge }} {{ edge }} {{ '%g' % (on - off) }}u {{ '%g' % period_us }}u)
{%- endif %}
{%- endmacro %}

{% macro parameters() -%}
* ---- parameters: the chip's DCV capacitors (cfg {{ cfg }}), amplifier gain a0 (altered per run)
.param c_p = {{ c_p }}
.param c_cm = {{ c_cm }}
.param c_s1 = {{ c_s1 }}
.param c_s2 = {{ c_s2 }}
.param c_d = {{ c_d }}
.param v_r = {{ v_r }}
.param a0 = 1e9

{%- endmacro %}

{% macro simulator() -%}* ---- simulator: with the defaults (trapezoidal, reltol 1e-3) the traditional deck's gain error at
*      A0 = 1e9 came out 1.8e-5 off its charge balance, and the OSA decks stopped on "Timestep too
*      small" at reltol 1e-9; with gear at 1e-6 every deck lies within 6e-9 of its charge balance
.options reltol=1e-6 method=gear
{%- endmacro %}

{% macro sensing(fall_us, rise_us) -%}
* ---- sensing node g1: the sensing pair C_S1 + C_S2 = C_S, stepped in opposite senses by V_R
*      (charge V_R (C_S1 - C_S2), Appendix eq. 13), C_CM and C_P to ground, so that the node holds
*      C_P + C_S + C_CM as beta counts it; V_O(ideal) = V_R (C_S1 - C_S2) / C_D = {{ vo_ideal }} V.
*      C_FT joins the stator electrodes and carries no differential charge: not drawn.
*      excitation at {{ '%g' % fall_us }} us of each period, back at {{ '%g' % rise_us }} us
Vexe1 exe1 0 PULSE({v_r} 0 {{ '%g' % fall_us }}u {{ edge }} {{ edge }} {{ '%g' % ((rise_us - fall_us) % period_us) }}u {{ '%g' % period_us }}u)
Vexe2 exe2 0 PULSE(0 {v_r} {{ '%g' % fall_us }}u {{ edge }} {{ edge }} {{ '%g' % ((rise_us - fall_us) % period_us) }}u {{ '%g' % period_us }}u)
Cs1 exe1 g1 {c_s1}
Cs2 exe2 g1 {c_s2}
Ccm g1 0 {c_cm}
Cp g1 0 {c_p}
{%- endmacro %}
