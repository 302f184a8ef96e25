* Avrin: the whole PLL, hand-written above the leaf cells and the vco and divider levels.
*
*   ref ──► pfd ──up/dn──► charge_pump ──icp──► loop_filter ──vctrl──► vco ──outp/outn──┬─► out_buffer ─► clk_out
*            ▲                    ▲ vbp            ▲ vmid, hold          ▲ vbn, vcm        │
*            │               bias_cgm ─────────────┴──── vbn, vcm ───────┘ (vbn to buffers) └─► out_buffer ─► divider ─► fb
*            └─────────────────────────────────────────── fb (250 MHz at N = 2M) ◄───────────────────────┘
*   (the pump's vbn port is wired here but drives nothing inside the cell: its currents are set by vbp)
*
* Integer-N charge-pump loop, N = 2M: the divider is a TSPC divide-by-2 and a counter by M = m3..m0.
* The loop filter is passive (R1-C1 parallel C2, then R3-C3): this loop has no digital filter or modulator.
* Its capacitors return to vdd, as do the varactors' references in effect (vdd, and bias_cgm's vcm, a
* replica level vdd - I*R/2 held to vdd by its capacitor), so a step of vdd moves vctrl and the varactors'
* gate levels together and leaves the varactors' bias still.
* Two out_buffers sit on the ring: one drives clk_out (the tile's clock root), one the divider, so the
* clock root's load does not move the divider's edges.
* hold also clears the PFD (its clr): while the logic holds vctrl at vmid (band search) both of the
* PFD's flip-flops are held clear and the pump is off, so when hold falls the loop starts from a clear
* PFD, its first comparison made on the first reference and divided edges that follow.
* Each net between the instances carries {cwire} once, here, where it is local; the ports' nets are
* loaded by the level above.
.subckt pll vdd vss ref en hold b0 b1 b2 b3 m0 m1 m2 m3 clk_out fb wide
xbias en vbn vbp vmid vcm vdd vss bias_cgm
xpfd ref fb hold up upb dn dnb wide vdd vss pfd
xcp up upb dn dnb vbn vbp icp vdd vss charge_pump
xlf icp vctrl hold vmid vdd vss loop_filter
xvco vctrl b0 b1 b2 b3 vbn vcm outp outn vdd vss vco
xbuf_out outp outn clk_out vbn vdd vss out_buffer
xbuf_div outp outn divclk vbn vdd vss out_buffer
xdiv divclk m0 m1 m2 m3 fb vdd vss divider
* wire loads of the nets local to this level
cw_vbn vbn vss {cwire}
cw_vbp vbp vss {cwire}
cw_vmid vmid vss {cwire}
cw_vcm vcm vss {cwire}
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_icp icp vss {cwire}
cw_vctrl vctrl vss {cwire}
cw_outp outp vss {cwire}
cw_outn outn vss {cwire}
cw_divclk divclk vss {cwire}
.ends pll
