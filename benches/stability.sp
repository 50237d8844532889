modest-key stability: enrollment at 27 C and 1.20 V, plain power-ups at -40 and 85 C

.include circuits/datasheet_skew.param

* supplies: 1.20 V for the enrollment, then the corner's own
.param enroll=1
.param supply={enroll*1.2+(1-enroll)*vdd}
vdd vdd 0 {supply}
vio vio 0 {supply}

* input vectors, made by benches/stimulus.py; SKEW_MODE and SKEW come from the sources below
.model stimulus d_source(input_file="$ROOT/build/powerup/stimulus.txt")
astimulus [clk_d ce_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d pwr_en_d preset_d skew_mode0_d skew_mode1_d skew0_d skew1_d skew2_d skew3_d ref_en_d] stimulus
.model edges dac_bridge(out_low=0 out_high={supply} t_rise=100p t_fall=100p)
aedges [clk_d ce_d we_d a0_d a1_d a2_d a3_d d0_d d1_d d2_d d3_d d4_d d5_d d6_d d7_d d8_d d9_d d10_d d11_d d12_d d13_d d14_d d15_d pwr_en_d preset_d skew_mode0_d skew_mode1_d skew0_d skew1_d skew2_d skew3_d ref_en_d] [clk_a ce_a we_a a0_a a1_a a2_a a3_a d0_a d1_a d2_a d3_a d4_a d5_a d6_a d7_a d8_a d9_a d10_a d11_a d12_a d13_a d14_a d15_a pwr_en_a preset_a skew_mode0_unused skew_mode1_unused skew0_unused skew1_unused skew2_unused skew3_unused ref_en_a] edges

* skew mode and the datasheet code
.param mode0=0 mode1=0
vmode0 skew_mode0_a 0 {supply*mode0}
vmode1 skew_mode1_a 0 {supply*mode1}
vskew0 skew0_a 0 {supply*(datasheet_skew-2*floor(datasheet_skew/2))}
vskew1 skew1_a 0 {supply*(floor(datasheet_skew/2)-2*floor(datasheet_skew/4))}
vskew2 skew2_a 0 {supply*(floor(datasheet_skew/4)-2*floor(datasheet_skew/8))}
vskew3 skew3_a 0 {supply*floor(datasheet_skew/8)}

.include benches/macro_fixture.inc

.tran 10n 640n
.include benches/cell_nodes.inc
.save v(xmacro.vdda) v(xmacro.vsk)

.control
set wr_singlescale
set wr_vecnames

* enrollment at 27 C and 1.20 V
option temp=27
run
meas tran vsk_v find v(xmacro.vsk) at=200n
let vsk_mv = vsk_v*1e3
print vsk_mv
linearize
wrdata enroll_plain.dat all
alterparam mode0=1
reset
option temp=27
run
linearize
wrdata enroll_zero.dat all
alterparam mode0=0
alterparam mode1=1
reset
option temp=27
run
linearize
wrdata enroll_one.dat all

* plain power-ups at the corner's supply and both temperature ends
alterparam mode1=0
alterparam enroll=0
reset
option temp=-40
run
linearize
wrdata cold.dat all
option temp=85
run
linearize
wrdata hot.dat all
.endc
.end
