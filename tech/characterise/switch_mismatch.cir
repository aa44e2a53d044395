Switch device mismatch at $CONDITION, seeds $FIRST to $LAST
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" $SECTION
.temp $TEMP

.param vdd = $VDD
.param vcm = {vdd/2}
.param step = 5m

* SUPPLIES
vhigh high 0 {vdd}
vlow low 0 0
vend end 0 {vcm-step}

* SWITCHES
$SWITCHES

.control
set num_threads=1
set numdgt=12
* The kit draws its AGAUSS terms when the netlist is parsed, once an
* instance. setseed followed by reset gives a fresh, repeatable draw for
* each sample. echo gives six digits, too few to tell two close draws
* apart, so the value goes through print.
let sample = $FIRST
while sample <= $LAST
  setseed $&sample
  reset
  op
  foreach name $NAMES
    let g = -i(v$name)/10m
    echo -n "draw $&sample $name "
    print g
  end
  let sample = sample + 1
end
.endc
.end
