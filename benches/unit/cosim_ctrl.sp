* avrin_ctrl in ngspice through d_cosim (Icarus, simulation="ivlng"): a short deck that shows en, hold
* and band move as in Icarus. model/avrin_ctrl_cosim.sv is the wrapper (one input vector, one output
* vector); the .control block compiles it with rtl/ into avrin_ctrl_cosim.vvp in the run folder before
* the transient (d_cosim loads the .vvp when the transient starts).
* Run: make unit DECK=benches/unit/cosim_ctrl.sp (the corner does not matter: no transistor here).
*
* Stimulus (all 0 / 0.7 V, 20 ps edges):
* - ref_clk 250 MHz, rising at 1 ns + k x 4 ns; rst_n low until 10 ns.
* - fb_clk from a behavioural oscillator whose rate follows the band that the logic drives back
*   (dac_bridge outputs b3..b0): f = 250 MHz x (0.81 + 0.04 x band) while en is high (a stand-in for
*   the ring and divider at one ratio: codes 0..4 slow, 5..15 fast, so the search ends on band 5).
*   Phase integrator (1 F, current f), sine of the phase, adc_bridge at mid rail.
* - pfd_wide high until 2.4 us (no lock while tracking), low after it but for one wide cycle
*   (2.803 to 2.806 us, around the edge at 2.805 us): lock, loss of lock, lock again.
* - reg_addr = 3 (STATUS on reg_rdata), reg_wr low.
* Every bridge has its delay written (XSPICE's default is 1 ns): 1 ps in, 1 ps out of d_cosim (its
* delay), 20 ps edges out of the dac_bridges.
* Prints the times at which en, searching, each band bit, hold, lock and lol move, and the band at the
* middle of each search window and at the end.
.options method=trap
.param vsup=0.7 tedge=20p
Vref refa 0 pulse(0 {vsup} 1n {tedge} {tedge} {2n-tedge} 4n)
Vrst rsta 0 pwl(0 0 10n 0 {10n+tedge} {vsup})
Vwide widea 0 pwl(0 {vsup} 2.4u {vsup} {2.4u+tedge} 0 2.803u 0 {2.803u+tedge} {vsup} 2.806u {vsup} {2.806u+tedge} 0)
Vhi hia 0 {vsup}
Vlo loa 0 0

* fb oscillator: v(ph) counts cycles; f follows the band code and en
Bf 0 ph I = 250e6 * (0.81 + 0.04 * (8*v(b3a) + 4*v(b2a) + 2*v(b1a) + v(b0a)) / {vsup}) * v(ena) / {vsup}
Cph ph 0 1
Rph ph 0 1e12
Bfb fba 0 V = {vsup/2} * (1 + sin(2 * pi * v(ph)))

* inputs, most significant first: ref_clk rst_n fb_clk pfd_wide reg_wr reg_addr[1:0] reg_wdata[7:0]
Ain [refa rsta fba widea loa hia hia loa loa loa loa loa loa loa loa]
+   [d_ref d_rst d_fb d_wide d_wr d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] adcb
.model adcb adc_bridge in_low={vsup/2} in_high={vsup/2} rise_delay=1p fall_delay=1p

Actrl [d_ref d_rst d_fb d_wide d_wr d_a1 d_a0 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+     [d_en d_hold d_b3 d_b2 d_b1 d_b0 d_m3 d_m2 d_m1 d_m0 d_lock d_lol
+      d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["avrin_ctrl_cosim.vvp"] delay=1p

* outputs: en hold band lock lol and STATUS.searching (reg_rdata[4])
Aout [d_en d_hold d_b3 d_b2 d_b1 d_b0 d_lock d_lol d_r4]
+    [ena holda b3a b2a b1a b0a locka lola searcha] dacb
.model dacb dac_bridge out_low=0 out_high={vsup} out_undef={vsup/2} input_load=1e-15
+ t_rise={tedge} t_fall={tedge}

.control
shell iverilog -g2012 -I $ROOT/rtl -s avrin_ctrl_cosim -o avrin_ctrl_cosim.vvp $ROOT/model/avrin_ctrl_cosim.sv $ROOT/rtl/avrin_*.sv
tran 20p 3.0u 0 20p
let bandv = (8*v(b3a) + 4*v(b2a) + 2*v(b1a) + v(b0a)) / 0.7
meas tran t_hold_rise when v(holda)=0.35 rise=1
meas tran t_en_rise when v(ena)=0.35 rise=1
meas tran t_search_rise when v(searcha)=0.35 rise=1
meas tran t_search_fall when v(searcha)=0.35 fall=1
meas tran t_b3_rise when v(b3a)=0.35 rise=1
meas tran t_b3_fall when v(b3a)=0.35 fall=1
meas tran t_b2_rise when v(b2a)=0.35 rise=1
meas tran t_b1_rise when v(b1a)=0.35 rise=1
meas tran t_b1_fall when v(b1a)=0.35 fall=1
meas tran t_b0_rise when v(b0a)=0.35 rise=1
meas tran t_hold_fall when v(holda)=0.35 fall=1
meas tran t_lock_rise when v(locka)=0.35 rise=1
meas tran t_lol_rise when v(lola)=0.35 rise=1
meas tran t_lock_fall when v(locka)=0.35 fall=1
meas tran t_lock_rise2 when v(locka)=0.35 rise=2
meas tran band_w1 find bandv at=0.95u
meas tran band_w2 find bandv at=1.25u
meas tran band_w3 find bandv at=1.55u
meas tran band_w4 find bandv at=1.85u
meas tran band_end find bandv at=2.99u
meas tran en_end find v(ena) at=2.99u
meas tran hold_end find v(holda) at=2.99u
.endc
.end
