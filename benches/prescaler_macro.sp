prescaler_macro: the macro at band 3, code 8, vtune at half supply, with the prescaler as its load
.include macro_pins.spice
.param band=3 amp=8

* the prescaler in the next stage's place, its clock inputs with that stage's wire, on the host's supply
* with a reference of its own, so that i(vdd) stays the macro's
xdividerwirep outp 0 cparasitic c=10f
xdividerwiren outn 0 cparasitic c=10f
xreferencedivider iref_div host 0 reference
xdivider host 0 outp outn host iref_div ip in qp qn div2
xnexti ip in host 0 next_stage
xnextq qp qn host 0 next_stage

* differential kick as in the osc bench, and a 1 uA pull on ip for 2 ns, which a real divider's mismatch
* gives and an exactly balanced simulated one lacks
.ic v(xdut.tankp)={vdd+0.01} v(xdut.tankn)={vdd-0.01}
ikick ip 0 pulse(0 1u 0 10p 10p 2n 1)

.control
set num_threads=1
save outp outn ip in
tran 1p 12n 0 1p

let out = v(outp) - v(outn)
let divided = v(ip) - v(in)

* From the 10th to the 20th rising crossing of ip after 7 ns, ten output cycles, the buffer must give
* exactly twenty.
let from = -1
let to = -1
let out_pp = -1
meas tran from when divided=0 rise=1 from=7n
meas tran to when divided=0 rise=11 from=7n
meas tran out_pp pp out from=10n to=12n
if from gt 0 and to gt from
  let input_cycles = 0
  let index = 1
  let sign = out ge 0
  let moments = time
  let count = length(time)
  while index lt count
    if sign[index] gt sign[index - 1] and moments[index] gt from and moments[index] le to
      let input_cycles = input_cycles + 1
    end
    let index = index + 1
  end
  let cycles_off = abs(input_cycles - 20)
  echo "input_cycles = $&input_cycles"
  echo "cycles_off = $&cycles_off"
  let divided_ghz = 10 / (to - from) / 1e9
  echo "divided_ghz = $&divided_ghz"
end
if out_pp gt 0
  let out_mvpp = out_pp * 1000
  echo "out_mvpp = $&out_mvpp"
end
.endc
.end
