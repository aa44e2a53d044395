Clock buffer chains into the switch gates at one corner
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" $PROCESS
.temp $TEMP

.param vdd = $VDD
.param vcm = {vdd/2}
.param period = 10n
.param edge = 30p
.param diffusion = 0.29 ; drawn source/drain length (um)

* SUPPLIES AND CLOCK
* Every chain has its own supply, and the switch bodies and channels sit on
* sources of their own, so that a chain's supply carries only its charge.
vbody_n body_n 0 0
vbody_p body_p 0 {vdd}
vmid mid 0 {vcm}
vclock clock 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
vclockb clockb 0 pulse({vdd} 0 1n {edge} {edge} {period/2-edge} {period})

* INVERTER FINGER
.subckt finger in out high low wn=1 wp=2
xn out in low low sky130_fd_pr__nfet_01v8 w={wn} l=0.15
+ ad={diffusion*wn} as={diffusion*wn} pd={2*(wn+diffusion)} ps={2*(wn+diffusion)}
xp out in high high sky130_fd_pr__pfet_01v8 w={wp} l=0.15
+ ad={diffusion*wp} as={diffusion*wp} pd={2*(wp+diffusion)} ps={2*(wp+diffusion)}
.ends

$CHAINS

* The clock starts at 1 ns, period 1 settles, period 2 is compared with
* periods 3 and 4, and the gate charge is taken over the two halves of
* period 3.
.control
set num_threads=1
tran 1p 41n 0 2p
let low = 0.1*v(body_p)[0]
let high = 0.9*v(body_p)[0]
foreach name $CASES
  meas tran supply_first_$name avg i(vsupply_$name) from=11n to=21n
  meas tran supply_$name avg i(vsupply_$name) from=21n to=41n
  meas tran charge_a_$name integ i(vsense_$name) from=21n to=26n
  meas tran charge_b_$name integ i(vsense_$name) from=26n to=31n
  meas tran rise_$name trig v(gate_$name) val=$&low td=21n rise=1 targ v(gate_$name) val=$&high td=21n rise=1
  meas tran fall_$name trig v(gate_$name) val=$&high td=21n fall=1 targ v(gate_$name) val=$&low td=21n fall=1
  print supply_first_$name
  print supply_$name
  print charge_a_$name
  print charge_b_$name
  print rise_$name
  print fall_$name
end
quit
.endc
.end
