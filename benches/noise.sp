noise: tank loss, noise sources and the slopes that the model turns into phase noise
.include macro.spice
.param band=3 amp=8

* Copies for the AC and noise analyses. The transients run without them, since the copies doubled a
* transient's work; the model bench drops the lines from here to the end of copies.
* tank copy for its loss: the core with its pair off (tank and sources at 0 V), the buffer and the inductor,
* each driven differentially, with pins of their own so that nothing couples them to the running macro
vcopyp copyp 0 dc 0 ac 0.5
vcopyn copyn 0 dc 0 ac -0.5
xcopycore copyp copyn 0 0 copytune copyband2 copyband1 copyband0 copybank copylow copyhigh vdd 0 vco_core
xcopygatebias copytailbias copylow copyhigh 0 vco_gatebias
vcopybank copybank 0 0.9
vcopytune copytune_drive 0 {vtune_level}
rcopytune copytune_drive copytune 1k
vcopyband2 copyband2 0 {vdd*band2}
vcopyband1 copyband1 0 {vdd*band1}
vcopyband0 copyband0 0 {vdd*band0}
vbufferp bufferp vdd dc 0 ac 0.5
vbuffern buffern vdd dc 0 ac -0.5
xcopybuffer bufferp buffern copyoutp copyoutn copynbias vdd 0 vdd copycm vco_buffer
icopynbias vdd copynbias 100u
xcopydiode copynbias copynbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcopynext copyoutp copyoutn host 0 next_stage
vcoilp coilp vdd dc 0 ac 0.5
vcoiln coiln vdd dc 0 ac -0.5
xcopycoil coilp coiln vdd tank_inductor

* tail copy with its own host reference: both sources on one supply, whose current a noiseless sense reads,
* so the noise is that of their sum
xtailreference tailiref host 0 reference
xcopytail tailiref vdd copyamp3 copyamp2 copyamp1 copyamp0 band2 band1 tailsum tailsum copytailnbias copytailbias vdd 0 vco_tail
vcopyamp3 copyamp3 0 {vdd*amp3}
vcopyamp2 copyamp2 0 {vdd*amp2}
vcopyamp1 copyamp1 0 {vdd*amp1}
vcopyamp0 copyamp0 0 {vdd*amp0}
vsense tailsum 0 {vdd-0.5}
hsense tailsensed 0 vsense 1
* nbias drives gates only: a diode load fought the filtered line, and operating points fell back to
* source stepping
xcopytailload vdd copytailnbias 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
* KLU's noise analysis returns no values (ngspice 45), so the noise run takes the sparse solver
.options sparse
* end of copies

iprobe xdut.tankp xdut.tankn dc 0 ac 1

* The model bench runs this deck four times side by side: the noise analyses alone, and three transients for
* the frequency and the slopes against one tail's current and against nbias. Extra tail current: sinks beside
* the tails, since a step of the host reference would also move the varactor's gate levels, which their filter
* holds still at 1 MHz. nbias: a current injected at the node, sized from its DC resistance for a step of
* nbias_step.
.param noise_runs=1 extra_current=0 nbias_step=0
.csparam noise_runs={noise_runs}
.csparam extra_current={extra_current}
.csparam nbias_step={nbias_step}
iextrap xdut.srcp 0 dc {extra_current}
iextran xdut.srcn 0 dc {extra_current}
inbias 0 xdut.nbias dc 0
.ic v(xdut.tankp)={vdd+0.01} v(xdut.tankn)={vdd-0.01}

.control
set num_threads=1
let nbias_base = 0
let injected_na = 0
echo "noise_runs = $&noise_runs"
echo "extra_current = $&extra_current"
echo "nbias_step = $&nbias_step"

if noise_runs gt 0
  * tank conductance and susceptance at 10 GHz
  ac lin 1 10g 10g
  let core_g = real(-i(vcopyp))
  let buffer_g = real(-i(vbufferp))
  let coil = -i(vcoilp)
  let tank_g = core_g + buffer_g + real(coil)
  let rp_ohm = 1 / tank_g
  let q_loaded = abs(imag(coil)) / tank_g
  let core_ms = core_g * 1000
  let buffer_ms = buffer_g * 1000
  let coil_ms = real(coil) * 1000
  echo "tank conductance: core with its pair off $&core_ms mS, buffer $&buffer_ms mS, inductor $&coil_ms mS"
  echo "rp_ohm = $&rp_ohm"
  echo "q_loaded = $&q_loaded"

  * equivalent differential noise current of the enabled macro at the tank
  noise v(xdut.tankp, xdut.tankn) iprobe lin 1 10e9 10e9
  let tank_noise_pa = inoise_spectrum * 1e12
  echo "tank_noise_pa = $&tank_noise_pa"

  * varactor gate noise at 1 MHz, one gate of each group, and the two gate levels
  noise v(xdut.xcore.xvaractor_gatep_low) iprobe lin 1 1e6 1e6
  let gate_noise_nv = onoise_spectrum * 1e9
  echo "gate_noise_nv = $&gate_noise_nv"
  noise v(xdut.xcore.xvaractor_gatep_high) iprobe lin 1 1e6 1e6
  let gate_noise_nv = onoise_spectrum * 1e9
  echo "gate_noise_nv = $&gate_noise_nv"
  noise v(xdut.gate_low) iprobe lin 1 1e6 1e6
  let level_noise_nv = onoise_spectrum * 1e9
  echo "level_noise_nv = $&level_noise_nv"
  noise v(xdut.gate_high) iprobe lin 1 1e6 1e6
  let level_noise_nv = onoise_spectrum * 1e9
  echo "level_noise_nv = $&level_noise_nv"

  * noise of the two tails' summed current and of nbias at 1 MHz
  noise v(tailsensed) iprobe lin 1 1e6 1e6
  let tail_noise_pa = onoise_spectrum * 1e12
  echo "tail_noise_pa = $&tail_noise_pa"
  noise v(xdut.nbias) iprobe lin 1 1e6 1e6
  let nbias_noise_nv = onoise_spectrum * 1e9
  echo "nbias_noise_nv = $&nbias_noise_nv"
else
  * current into nbias from its resistance to a 10 nA probe; the last op reads the step that it gives
  if nbias_step gt 0
    op
    let const.nbias_base = v(xdut.nbias)
    alter inbias dc = 10e-9
    op
    let injected = 10e-9 * nbias_step / (v(xdut.nbias) - const.nbias_base)
    let const.injected_na = injected * 1e9
    alter inbias dc = $&injected
    op
    let nbias_moved_v = v(xdut.nbias) - const.nbias_base
    echo "nbias_injected_na = $&const.injected_na"
    echo "nbias_moved_v = $&nbias_moved_v"
  end

  * Frequency over 15 periods from 1.5 ns, and swing. The slopes from this window came within 3 % (tail) and
  * 0.3 % (nbias) of those over 35 periods from 3 ns in 7.5 ns runs (tt).
  save xdut.tankp xdut.tankn
  tran 2p 3.5n 0 2p
  let tank = v(xdut.tankp) - v(xdut.tankn)
  let first = -1
  let last = -1
  let tank_pp = -1
  meas tran first when tank=0 rise=1 from=1.5n
  meas tran last when tank=0 rise=16 from=1.5n
  meas tran tank_pp pp tank from=2.5n to=3.5n
  if first gt 0 and last gt first and tank_pp gt 0
    let frequency_ghz = 15 / (last - first) / 1e9
    let tank_mvpp = tank_pp * 1000
    echo "frequency_ghz = $&frequency_ghz"
    echo "tank_mvpp = $&tank_mvpp"
  end
end
.endc
.end
