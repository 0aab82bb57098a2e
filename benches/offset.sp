* offset: input offset of sca_comparator by a bisection of fixed step count
* Both inputs float on the twin arrays' output capacitance, set by .ic at
* the arrays' common mode plus and minus half the trial difference. Each
* step solves the operating point with clk low, raises clk and reads the
* decision at the end of the run. benches/offset/search reads the steps from
* the log and prints vos_mv.

.include $ROOT/benches/offset/array.spice
.param trial=0
.param edge=0.2n rise=50p fall=100n

vdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 {edge} 0 {edge + rise} {vdd} {fall} {vdd} {fall + rise} 0)
cina ina 0 {array_farads}
cinb inb 0 {array_farads}
.ic v(ina)={array_cm + trial / 2} v(inb)={array_cm - trial / 2}
xdut ina inb clk outp outn vdd 0 sca_comparator

.control
* search: 2 x 102.4 mV in 11 halvings leaves 0.1 mV
set half_range = 0.1024
set steps = 11
echo "offset search half_range $half_range steps $steps"

* Every reset reads the deck's own .option lines again, so the
* comparator's tolerances follow each one. The project's tolerances are for
* femtoampere arrays and stop this transient with a time step too small.
set low = -$half_range
set high = $half_range
set step = 1
repeat $steps
  let middle = ($low + $high) / 2
  set trial = "$&middle"
  alterparam trial = $trial
  reset
  option gmin=1e-15 abstol=1e-12

  * the run ends once an output falls, or 10 ns after the edge
  stop when v(outp) < 0.2
  stop when v(outn) < 0.2
  tran 100p 10.2n
  let p = v(outp)[length(v(outp)) - 1]
  let n = v(outn)[length(v(outn)) - 1]
  let supply = v(vdd)[length(v(vdd)) - 1]
  echo "offset step $step trial $trial outp $&p outn $&n supply $&supply"
  if p > n
    set high = $trial
  else
    set low = $trial
  end
  let next = $step + 1
  set step = "$&next"
end

* One decision and its reset, 1 mV above the offset. The reset before it
* clears the steps' stop conditions, so this run goes the full 20 ns.
let above = ($low + $high) / 2 + 1e-3
set trial = "$&above"
alterparam trial = $trial
alterparam fall = 10n
reset
option gmin=1e-15 abstol=1e-12
tran 100p 20n
let drawn = -integ(v(vdd) * i(vdd)) - integ(v(clk) * i(vclk))
let decision_energy_fj = 1e15 * drawn[length(drawn) - 1]
print decision_energy_fj
.endc
.end
