dict set tech kit sky130

# RES_XHIGH_PO
# combined/continuous/models_resistors.spice, subcircuit
# sky130_fd_pr__res_xhigh_po, and parameters_res_{nom,low,high}.spice
dict set tech res_xhigh_po {
    widths      {0.35 0.69 1.41 2.85 5.73}
    segment_width 5.73
    extract_add 0.16
    sheet       {nom 2000.0 low 1700.0 high 2300.0}
    length_cut  0.0592
    width_cut   0.056
    head_ohm_um 188.2
    head_width  1.41
    head_factor {nom 1.0 low 0.875 high 1.125}
    body_tc1    {-1.47e-3 -5e-7}
    body_tc2    2.7e-6
    head_tc1    -4.3e-4
    head_tc2    -1.3e-5
    tnom        25.0
    body_mismatch 4.64e-2
    head_mismatch 6.3e-2
    substrate_f_per_um2 1.06e-16
    substrate_length_add 2.08
    substrate_factor {nom 1.0 low 0.81 high 1.19}
}
# Segments are drawn at the widest modelled width, where the head
# mismatch is least. Magic extracts a res_xhigh_po longer than its
# painted body by extract_add, because the resistor marker reaches half
# that into each head, so layout/draw.tcl paints the body that much
# shorter than the device length.
# sheet is sw_sky130_fd_pr__res_xhigh_po_rs (ohm/sq), head_factor is
# sw_poly_head_res, and body_tc1 is {a b} for tc1 = a + b sheet. The
# mismatch terms are sw_mm_sky130_fd_pr__res_xhigh_po and
# sw_mm_sky130_fd_pr__res_generic_po_head (models_global.spice), over
# sqrt(w l) and sqrt(w). The substrate capacitance is
# sky130_fd_pr__model__parasitic__cap_p2ps (models_capacitors.spice) times
# sw_fox_poly_cap, half at each end of a segment.

# CAP_MIM_M3_1
# continuous/models_capacitors.spice, subcircuit sky130_fd_pr__cap_mim_m3_1,
# and continuous/parameters_cap_{nom,low,high}.spice
dict set tech cap_mim_m3_1 {
    f_per_um2 {nom 2.0e-15 low 1.78e-15 high 2.23e-15}
    side_add  {nom 0.15 low 0.055 high 0.245}
    mismatch  4.7e-3
}
# f_per_um2 is sw_cap_mim_ca, side_add is sw_cap_mim_dw in um, and the
# capacitance is f_per_um2 (w + side_add) (l + side_add). mismatch is
# sw_mm_cmim (models_global.spice) over sqrt of the area.

# SWITCH DEVICES
# Device conditions of the switch tables (kit section, V, C)
dict set tech conditions {
    tt      {process tt vdd 1.80 temp 27}
    ss_hot  {process ss vdd 1.71 temp 85}
    ss_cold {process ss vdd 1.71 temp -40}
    ff_hot  {process ff vdd 1.89 temp 85}
    ff_cold {process ff vdd 1.89 temp -40}
}

# sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 (continuous/
# models_fet.spice, through the tt, ss and ff sections of sky130.lib.spice,
# and tt_mm, ss_mm and ff_mm for the mismatch), as
# tech/characterise/run.tcl measures them: one 10 um finger at l = 0.15 um
# at each condition. g_per_um is the on-conductance over the width with
# both ends at vdd/2 and 10 mV across, the gate on and the body at its
# rail. c_off_per_um is the capacitance of one end with the device off,
# c_on_per_um that of both ends tied with the nfet on (gate at vdd, body at
# 0), each with ad = as = 0.29 W and pd = ps = 2 (W + 0.29).
# g_sigma_finger is the sigma of g over its mean at the g_per_um bias under
# the kit's threshold mismatch (sw_mm_vth0_sky130_fd_pr__nfet_01v8 and
# sw_mm_vth0_sky130_fd_pr__pfet_01v8, continuous/models_global.spice), from
# 500 draws. Each finger draws its own threshold, so a switch of n fingers
# has g_sigma_finger / sqrt(n). Note that both devices are barely on at
# vdd/2, so g does not scale with the width of a single wide device (up to
# 9 % off at 40 um), and a switch is therefore drawn as 10 um fingers.
dict set tech switch {
    finger_um 10.0
    nfet_01v8 {l 0.15 diffusion 0.29
        g_per_um       {tt 1.3400e-04 ss_hot 7.2812e-05 ss_cold 2.3256e-05 ff_hot 2.5572e-04 ff_cold 3.1513e-04}
        c_off_per_um   {tt 6.9976e-16 ss_hot 7.7192e-16 ss_cold 7.5589e-16 ff_hot 6.3436e-16 ff_cold 6.2348e-16}
        c_on_per_um    {tt 2.3316e-15 ss_hot 2.3963e-15 ss_cold 2.3191e-15 ff_hot 2.2480e-15 ff_cold 2.2538e-15}
        g_sigma_finger {tt 0.0424 ss_hot 0.0479 ss_cold 0.0864 ff_hot 0.0239 ff_cold 0.0397}
        vth            {tt 0.8505 ss_hot 0.8315 ss_cold 0.9166 ff_hot 0.7943 ff_cold 0.8641}}
    pfet_01v8 {l 0.15 diffusion 0.29
        g_per_um       {tt 9.9568e-06 ss_hot 1.1388e-05 ss_cold 1.1141e-07 ff_hot 6.5323e-05 ff_cold 4.5924e-06}
        c_off_per_um   {tt 4.6302e-16 ss_hot 4.9688e-16 ss_cold 4.8172e-16 ff_hot 4.3731e-16 ff_cold 4.2495e-16}
        g_sigma_finger {tt 0.0592 ss_hot 0.0480 ss_cold 0.0917 ff_hot 0.0196 ff_cold 0.0847}
        vth            {tt 0.9416 ss_hot 0.8905 ss_cold 1.1104 ff_hot 0.7591 ff_cold 1.0210}}
}

# OP-AMP DEVICES
# As tech/characterise/opamp/run.tcl measures and reads them. avt_mv_um is
# the sigma of the threshold difference of a pair times sqrt(W L), that is
# sqrt 2 times sw_mm_vth0_sky130_fd_pr__nfet_01v8 (3.356e-3 V um) and
# sw_mm_vth0_sky130_fd_pr__pfet_01v8 (5.856e-3 V um) of
# continuous/models_global.spice, which are per device. cox is from toxe
# and epsrox of the model cards, and cgg is a measured 10/0.15 device in
# strong inversion with its overlap and fringe, which a clock driver also
# charges. The gm/Id table is of a 40/1 nfet_01v8 with its source 0.25 V
# above its body, at drain currents of 30, 60 and 90 uA.
dict set tech opamp {
    avt_mv_um     {nfet_01v8 4.746 pfet_01v8 8.282}
    cox_f_per_um2 {nfet_01v8 8.3248e-15 pfet_01v8 8.1634e-15}
    cgg_f_per_um2 {nfet_01v8 1.0105e-14 pfet_01v8 9.0416e-15}
    pair_gm_over_id {
        tt   {30e-6 18.54 60e-6 15.62 90e-6 13.69}
        slow {30e-6 16.49 60e-6 13.99 90e-6 12.28}
        cold {30e-6 21.34 60e-6 17.99 90e-6 15.81}
        fast {30e-6 16.58 60e-6 14.12 90e-6 12.43}
    }
    pair_vgs {
        tt   {30e-6 0.6913 60e-6 0.7319 90e-6 0.7597}
        slow {30e-6 0.6761 60e-6 0.7216 90e-6 0.7525}
        cold {30e-6 0.7473 60e-6 0.7826 90e-6 0.8067}
        fast {30e-6 0.6440 60e-6 0.6891 90e-6 0.7198}
    }
}

# SMALLEST DEVICE
# The kit's nfet_01v8 and pfet_01v8 have no model under this width.
dict set tech minimum {w 0.42 l 0.15}

# CLOCK DRIVERS
# Supply charge of a tapered chain of our own inverters (taper near 3.3)
# into one switch gate, over that gate's W l cgg vdd, for a gate of
# 300/40 um (tech/characterise/driver.tcl). A 120/40 um gate gives 0.09 to
# 0.11 less. The phase generator's own logic is not in it.
dict set tech clock_driver {
    charge_factor {tt 1.195 ss_hot 1.195 ss_cold 1.141 ff_hot 1.283 ff_cold 1.193}
}
