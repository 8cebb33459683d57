* mmd_behav: behavioural multi-modulus divider with its output retimed to a clk rising edge
.subckt mmd_behav clk out ratio4 ratio3 ratio2 ratio1 ratio0 vdd vss

Aclk [clk] [clk_d] mmd_adc
Aratio [ratio4 ratio3 ratio2 ratio1 ratio0] [m4 m3 m2 m1 m0] mmd_adc
.model mmd_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* counter on falling clk edges, 1 after a terminal count, else count + 1
Ac0 next0 ~clk_d null null c0 null mmd_dff
Ac1 next1 ~clk_d null null c1 null mmd_dff
Ac2 next2 ~clk_d null null c2 null mmd_dff
Ac3 next3 ~clk_d null null c3 null mmd_dff
Ac4 next4 ~clk_d null null c4 null mmd_dff
Acarry2 [c0 c1] carry2 mmd_and
Acarry3 [carry2 c2] carry3 mmd_and
Acarry4 [carry3 c3] carry4 mmd_and
Ainc1 [c1 c0] inc1 mmd_xor
Ainc2 [c2 carry2] inc2 mmd_xor
Ainc3 [c3 carry3] inc3 mmd_xor
Ainc4 [c4 carry4] inc4 mmd_xor
Anext0 [terminal ~c0] next0 mmd_or
Anext1 [~terminal inc1] next1 mmd_and
Anext2 [~terminal inc2] next2 mmd_and
Anext3 [~terminal inc3] next3 mmd_and
Anext4 [~terminal inc4] next4 mmd_and

* The modulus is registered at the output edge, as the transistor divider does, so a
* ratio written after edge k sets the interval from edge k+1 to k+2. The count compares
* against a copy latched while the count is 6, away from the terminal window. Until the
* first output edge the copy comes straight from the ratio inputs.
* The copy starts at 31 so that count 0 is no terminal count at t = 0. Otherwise the output
* starts high with ph0, and a transistor PFD behind it starts with DN on.
Aone [vdd] [one] mmd_adc
Agate [clk_d terminal] ratio_clk mmd_and
Astarted one ratio_clk null null started null mmd_dff
Amr4 m4 ratio_clk null null mr4 null mmd_dff
Amr3 m3 ratio_clk null null mr3 null mmd_dff
Amr2 m2 ratio_clk null null mr2 null mmd_dff
Amr1 m1 ratio_clk null null mr1 null mmd_dff
Amr0 m0 ratio_clk null null mr0 null mmd_dff
Ask4 [started mr4] sk4 mmd_and
Ask3 [started mr3] sk3 mmd_and
Ask2 [started mr2] sk2 mmd_and
Ask1 [started mr1] sk1 mmd_and
Ask0 [started mr0] sk0 mmd_and
Asn4 [~started m4] sn4 mmd_and
Asn3 [~started m3] sn3 mmd_and
Asn2 [~started m2] sn2 mmd_and
Asn1 [~started m1] sn1 mmd_and
Asn0 [~started m0] sn0 mmd_and
As4 [sk4 sn4] s4 mmd_or
As3 [sk3 sn3] s3 mmd_or
As2 [sk2 sn2] s2 mmd_or
As1 [sk1 sn1] s1 mmd_or
As0 [sk0 sn0] s0 mmd_or
Aload [~c4 ~c3 c2 c1 ~c0] load mmd_and
Aml4 s4 load null null ml4 null mmd_latch
Aml3 s3 load null null ml3 null mmd_latch
Aml2 s2 load null null ml2 null mmd_latch
Aml1 s1 load null null ml1 null mmd_latch
Aml0 s0 load null null ml0 null mmd_latch

* terminal count
Aeq4 [c4 ml4] eq4 mmd_xnor
Aeq3 [c3 ml3] eq3 mmd_xnor
Aeq2 [c2 ml2] eq2 mmd_xnor
Aeq1 [c1 ml1] eq1 mmd_xnor
Aeq0 [c0 ml0] eq0 mmd_xnor
Aterminal [eq4 eq3 eq2 eq1 eq0] terminal mmd_and

* The output rises with the clk rising edge inside the terminal window and is held by a flop
* on rising edges until the count reaches 4. The long pulse lets the DTC code change while
* its whole line sits at one level.
Aend [~c4 ~c3 c2 ~c1 ~c0] hold_end mmd_and
Akeep [hold ~hold_end] keep mmd_and
Ahold_d [terminal keep] hold_next mmd_or
Ahold hold_next clk_d null null hold null mmd_dff

Adac [terminal hold] [window_a hold_a] mmd_dac
Bout out vss V = v(vdd,vss)*(1 - (1 - v(window_a,vss)*v(clk,vss)/(v(vdd,vss)*v(vdd,vss)))
+ *(1 - v(hold_a,vss)/v(vdd,vss)))

* The flops take 9.3 ps so that the events reaching the output bridge come 11.3 and 21.3 ps
* after the clk bridge samples, off the grid of 1, 2 or 4 ps steps. On that grid an event
* lands a few rounding units after an accepted point, and its breakpoint forces a step too
* short for Newton, which stopped long runs with a timestep too small.
.model mmd_dff d_dff clk_delay=9.3p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0
.model mmd_latch d_dlatch data_delay=5p enable_delay=5p set_delay=5p reset_delay=5p
+ rise_delay=1p fall_delay=1p ic=1
.model mmd_and d_and rise_delay=5p fall_delay=5p
.model mmd_or d_or rise_delay=5p fall_delay=5p
.model mmd_xor d_xor rise_delay=5p fall_delay=5p
.model mmd_xnor d_xnor rise_delay=5p fall_delay=5p
.model mmd_dac dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=10p t_fall=10p
.ends mmd_behav
