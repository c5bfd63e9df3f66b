weight dac: auxiliary weight against code on the summer
.include $ROOT/netlist/summer.spice

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vref vcm 0 0.6
ibias bias 0 20u

* INPUTS
* Differential DC steps of 20 mV about VCM, one path at a time.
vmp mp 0 0.6
vmn mn 0 0.6
vap ap 0 0.6
van an 0 0.6
vcp cp 0 0.6
vcn cn 0 0.6

* CONTROLS
vcode5 code5 0 0
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vphase1 phase1 0 0
vphase0 phase0 0 0
vaux_en aux_en 0 {vdd}

* SUMMER
xsum mp mn ap an cp cn outp outn code5 code4 code3 code2 code1 code0
+ phase1 phase0 aux_en vcm bias vdd 0 summer
cnext_p outp 0 0.5p
cnext_n outn 0 0.5p

.control
set num_threads=1
* work vectors live in the constants plot, which every op plot can see
setplot const
let vhigh = 0
let main = 0
let weight = vector(64)
let code = 0
let rest = 0
let bit = 0
let index = 0
let level = 0
let disabled = 0
let phase_step1 = 0
let phase_step2 = 0
op
let vhigh = v(vdd)

* MAIN GAIN
* Every figure is the difference of two steps of opposite sign, which
* removes the summer's own offset.
alter vmp dc = 0.61
alter vmn dc = 0.59
op
let main = v(outp) - v(outn)
alter vmp dc = 0.59
alter vmn dc = 0.61
op
let main = (main - v(outp) + v(outn)) / 0.04
alter vmp dc = 0.6
alter vmn dc = 0.6

* WEIGHT AT EVERY CODE
let code = 0
while code < 64
  let rest = code
  let bit = 32
  let index = 5
  while index >= 0
    let level = 0
    if rest >= bit
      let level = vhigh
      let rest = rest - bit
    end
    if index = 5
      alter vcode5 dc = level
    end
    if index = 4
      alter vcode4 dc = level
    end
    if index = 3
      alter vcode3 dc = level
    end
    if index = 2
      alter vcode2 dc = level
    end
    if index = 1
      alter vcode1 dc = level
    end
    if index = 0
      alter vcode0 dc = level
    end
    let bit = bit / 2
    let index = index - 1
  end
  alter vap dc = 0.61
  alter van dc = 0.59
  op
  let weight[code] = v(outp) - v(outn)
  alter vap dc = 0.59
  alter van dc = 0.61
  op
  let weight[code] = (v(outp) - v(outn) - weight[code]) / 0.04 / main
  let code = code + 1
end

* DISABLED AT CODE 63
alter vaux_en dc = 0
alter vap dc = 0.61
alter van dc = 0.59
op
let disabled = v(outp) - v(outn)
alter vap dc = 0.59
alter van dc = 0.61
op
let disabled = (v(outp) - v(outn) - disabled) / 0.04 / main
alter vaux_en dc = vhigh

* PHASE BRANCHES AT CODE 32
alter vcode5 dc = vhigh
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
alter vap dc = 0.6
alter van dc = 0.6
alter vphase0 dc = vhigh
alter vcp dc = 0.61
alter vcn dc = 0.59
op
let phase_step1 = v(outp) - v(outn)
alter vcp dc = 0.59
alter vcn dc = 0.61
op
let phase_step1 = (v(outp) - v(outn) - phase_step1) / 0.04 / main
alter vphase0 dc = 0
alter vphase1 dc = vhigh
alter vcp dc = 0.61
alter vcn dc = 0.59
op
let phase_step2 = v(outp) - v(outn)
alter vcp dc = 0.59
alter vcn dc = 0.61
op
let phase_step2 = (v(outp) - v(outn) - phase_step2) / 0.04 / main

* FIGURES
setplot const
let step = vector(63)
let code = 0
while code < 63
  let step[code] = (weight[code + 1] - weight[code]) / weight[code]
  let code = code + 1
end
let window = step[8,54]
let lsb_max_pct = 100 * maximum(window)
let lsb_min_pct = 100 * minimum(step)
let lsb_mean = (weight[63] - weight[0]) / 63
let base_units = weight[0] / lsb_mean
let divisor = 1 / lsb_mean
let line = weight[0] + lsb_mean * vector(64)
let inl_lsb = maximum(abs(weight - line)) / lsb_mean
let w_code0 = weight[0]
let w_code8 = weight[8]
let w_code55 = weight[55]
let w_code63 = weight[63]
let main_gain = main
let disabled_db = 20 * log10(abs(disabled) / weight[63])
let phase_step1_deg = 180 / pi * atan(phase_step1 / weight[32])
let phase_step2_deg = 180 / pi * atan(phase_step2 / weight[32])
print w_code0 w_code8 w_code55 w_code63
print lsb_max_pct lsb_min_pct inl_lsb base_units divisor
print main_gain disabled_db phase_step1_deg phase_step2_deg
.endc
