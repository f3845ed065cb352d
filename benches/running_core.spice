* Intaq core held running by the testbench, detector and comparator off.
* The deck sets .param vtune, kick, kick_i_at and kick_q_at before including
* this file.

* SUPPLIES AND SURROUNDINGS
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vtune vtune_src 0 {vtune}
xsur vdd vddb 0 ibias vtune vtune_src ip in qp qn ref enable rst_n code0 code1 code2
+ ref_b enable_b rst_n_b code0_b code1_b code2_b surroundings

* LOGIC LEVELS
* The input drivers invert, so each source holds the opposite level.
vref ref_b 0 {vdd}
venable enable_b 0 0
vrst rst_n_b 0 0
vc0 code0_b 0 0
vc1 code1_b 0 0
vc2 code2_b 0 0
xbias_en_driver bias_en_b bias_en vddb 0 input_driver
vbias_en bias_en_b 0 0
xdet_en_driver det_en_b det_en vddb 0 input_driver
vdet_en det_en_b 0 {vdd}

* IP
xcore vdd 0 ibias ref enable code0 code1 code2 vtune ip in qp qn clk bias_en det_en det intaq_core

* KICK
* Each pulse rings its tank as a sine from zero, so a Q pulse a quarter period
* before the I pulse starts Q leading I (the wrong sense), and one a quarter
* period after starts the wanted sense.
ikick_i in ip pulse(0 {kick} {kick_i_at} 10p 10p 30p 1)
ikick_q qn qp pulse(0 {kick} {kick_q_at} 10p 10p 30p 1)

* INTEGRATION
* No clock edge reaches the core here, so trapezoidal integration with KLU
* replaces the configuration's Gear. At a 10 ps step it gives the frequency of
* a 2.5 ps Gear run within 0.11%, as Gear does at 5 ps, in half the time.
.option method=trap klu
