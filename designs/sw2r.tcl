# Switched-2R lossy integrator on SKY130
dict set design name     sw2r
dict set design kit      sky130
dict set design topology switched_2r

# FUNCTION
dict set design fc_hz        10e6     ;# at the middle duty cycle, tt
dict set design duty_middle  0.5
dict set design duty_range   {0.2 0.8}
dict set design clock_hz     100e6
dict set design span_target  1.45     ;# fc(0.8)/fc(0.2) at the worst corner, row limit 1.4
dict set design tones_hz     {5e6 6e6}
dict set design tone_volts   0.4      ;# peak, each tone, at vin
dict set design headroom     0.25     ;# output peak to either rail at the lowest vdd
dict set design gain_min     0.5
dict set design load_ohms    10e3
dict set design load_farads  1e-12

# MATCHING
dict set design tau_sigma    0.0025   ;# design target, row limit 0.005
dict set design tau_switch_fraction 0.3 ;# of the variance, for the switches

# OP-AMP AND PARASITIC BUDGETS
# The op-amp bandwidth is a budget. The gap and vg_farads were measured on
# the emitted cells by tclsh tech/characterise/phases/run.tcl -stages
# "1 3 5" -reference, run on 2026-12-24. vg_farads is the greatest of the
# five corners (cold) with both switches open. With one switch closed vg
# carries 1.08 to 1.16 pF.
dict set design gbw_hz       140e6
# The cutoff model takes an ideal op-amp, because a single pole moves fc
# the wrong way for the drawn one. In the integrator's loads at tt the
# drawn op-amp's gain crosses unity at 111 MHz (21.3 dB and -94.7 degrees
# at 10 MHz), yet with the clock held high its -3 dB point lies 1.9 %
# above that of an ideal op-amp, while a single pole at 116 MHz puts it
# 2.8 % below. The tuning bench's mid case at tt read 10.258 MHz with the
# drawn op-amp, 10.172 with an ideal one and 9.816 with the single pole
# (scratch runs of 2026-12-25 on the sizes of 48 segments).
dict set design cutoff_gbw_hz 0
dict set design vg_farads    0.670e-12
dict set design gap_s {
    tt 160e-12 slow 206e-12 cold 205e-12 fast 134e-12 cold_high_rc 205e-12
    ss_hot_high 206e-12 ff_hot_high 134e-12 ff_cold_low 128e-12 ff_cold_high 128e-12
    tt_low_high 160e-12 tt_high_low 160e-12
}

# INTEGRATING CAPACITOR AND ITS TRIM
dict set design c_farads       3e-12   ;# at the nominal code
dict set design trim_bits      4
dict set design trim_step_max  0.10
dict set design trim_zero_hz   250e6   ;# joining gate with its group

# SWITCHES
dict set design switch_length_um 0.15
dict set design switch_share     0.25   ;# Ron (1 + G) / R1fb at the worst corner
dict set design switch_step_um   10.0   ;# one finger
dict set design switch_p_fraction 0.25  ;# pfet over nfet width
dict set design ratio_max        4.0    ;# largest R2/R1 considered

# OP-AMP
# Cc is a budget for the phase margin. Currents are whole units of iref.
dict set design cc_farads             1e-12
dict set design offset_3sigma_mv      3.0    ;# by design, row limit 5
dict set design pair_length_um        1.0    ;# at most 1.0 for the tail's headroom when cold
dict set design pair_fingers          4      ;# a device, in ABBA order
dict set design mirror_gm_ratio       1.0    ;# at most, as the mirror runs at low overdrive
dict set design class_ab_margin       1.5
dict set design iref_amps             10e-6
dict set design output_quiescent_amps 300e-6
# The nulling resistor is its own res_xhigh_po segment, sized for its
# value whatever segment the arrays use. 1.8 kOhm is the value with which
# the phase margin was held on the schematic.
dict set design nulling_ohms          1.8e3  ;# at tt
dict set design nulling_segments      3      ;# in series, in each of the strings below
dict set design nulling_strings       2
dict set design float_units           1      ;# each floating device, the top and bottom sources carry twice
# Each class-AB stack carries stack_units through as many replica and
# stack fingers, at the drivers' and the floating pair's current density.
# With one unit, the mismatch of the stacks' small devices, which set the
# output stage's quiescent current, moved tau1 through the op-amp: 40 samples
# at cold gave a tau ratio sigma of 0.548 % with one unit, 0.314 % with
# four and 0.150 % with an ideal op-amp, and slow 0.529 % and 0.311 %
# (row limit 0.5 %, scratch runs of 2026-12-25 at the seeds of the tau
# bench's signoff sim).
dict set design stack_units           4
dict set design phase_logic_amps      20e-6  ;# NAND gates and delay chain, buffers apart

# The mirror's output side sits at the lvt driver's Vsg (0.3 to 0.7 V) and
# its diode side at its own (1.1 to 1.3 V), which leaves about 1.5 uA of
# systematic error at the output node. The top source is drawn wider by
# this ratio to take it up.
dict set design top_source_ratio      1.06

# Drivers give their width a unit of quiescent current, and their
# replicas in the class-AB stacks carry one unit.
dict set design opamp_devices {
    unit_n   {device nfet_01v8     w 20 l 2}
    unit_p   {device pfet_01v8     w 20 l 4}
    mirror   {device pfet_01v8          l 2   fingers 4}
    cascode  {device nfet_01v8_lvt w 20 l 0.3 fingers 10}
    float_p  {device pfet_01v8_lvt w 20 l 0.5}
    float_n  {device nfet_01v8_lvt w 8  l 0.5}
    driver_p {device pfet_01v8_lvt w 5   l 0.42 fingers 10}
    driver_n {device nfet_01v8     w 2   l 0.25 fingers 10}
}

# PHASE GENERATOR
# Its gates are unit inverters and NAND gates (a NAND has its nfets at
# twice wn, in series). The delay chain sets the non-overlap gap.
dict set design logic_unit   {wn 1 wp 2 l 0.15}   ;# um, one unit inverter
dict set design delay_stages 3      ;# inverters from one phase to the other's NAND gate, odd, the fewest for 50 ps between the sets
dict set design driver_taper 4.0    ;# largest ratio of one driver stage to the one before

# CORNERS
dict set design corners {
    tt           {process tt vdd 1.80 temp 27  res nom  cap nom}
    slow         {process ss vdd 1.71 temp 85  res low  cap low}
    cold         {process ss vdd 1.71 temp -40 res low  cap low}
    fast         {process ff vdd 1.89 temp 85  res low  cap low}
    cold_high_rc {process ss vdd 1.71 temp -40 res high cap high}
}

# The trim must also cover these crossings of the ranges.
dict set design crossings {
    ss_hot_high  {process ss vdd 1.71 temp 85  res high cap high}
    ff_hot_high  {process ff vdd 1.89 temp 85  res high cap high}
    ff_cold_low  {process ff vdd 1.89 temp -40 res low  cap low}
    ff_cold_high {process ff vdd 1.89 temp -40 res high cap high}
    tt_low_high  {process tt vdd 1.80 temp 27  res low  cap high}
    tt_high_low  {process tt vdd 1.80 temp 27  res high cap low}
}
