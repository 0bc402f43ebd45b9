dac linearity, every code of both halves
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/startup.spice
.include ../../spice/currgen.spice
.include ../../spice/core.spice
.include ../../spice/trim_dac.spice

vsupply vdd 0 {vdd}
xcore vdd vdd 0 pg pc iu core
viu iu 0 0.77

vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0
vd7 d7 0 0
ven cal_en 0 {vdd}
xdac vdd 0 pg pc d0 d1 d2 d3 d4 d5 d6 d7 d0 d1 d2 d3 d4 d5 d6 d7 cal_en iout iramp trim_dac
cwpg pg 0 300f $ wire estimate of the level above
cwpc pc 0 150f $ wire estimate of the level above

* oscillator mirror input, as in the top bench
viout iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6

* ramp half held at mid-ramp
viramp iramp 0 0.4

.control
set num_threads=1
let high = @vsupply[dc]
let code = 0
while code < 256
  let rest = code
  let bit = 0
  while bit < 8
    let level = high*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    if bit = 0
      alter @vd0[dc] = level
    end
    if bit = 1
      alter @vd1[dc] = level
    end
    if bit = 2
      alter @vd2[dc] = level
    end
    if bit = 3
      alter @vd3[dc] = level
    end
    if bit = 4
      alter @vd4[dc] = level
    end
    if bit = 5
      alter @vd5[dc] = level
    end
    if bit = 6
      alter @vd6[dc] = level
    end
    if bit = 7
      alter @vd7[dc] = level
    end
    let bit = bit + 1
  end
  op
  echo "iout_$&code = $&i(viout)"
  echo "iramp_$&code = $&i(viramp)"
  let code = code + 1
end
.endc
.end
