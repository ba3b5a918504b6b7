* trim search of the loop bench: comparator threshold of the extracted dldo_core at 27 C, VDD 1.8 V, VIN 0.9 V
* template: python3 -m dldo_sizer.loopbench fills in the marked fields for each run
.include @header@
.include @netlist@
.option method=gear klu

* core first, so that a mismatch sample draws exactly as in the loop
@core@

* nominal supplies, VOUT forced, every unit off
vss vss 0 0
vinput vin 0 0.9
vlogic vdd 0 1.8
vreference vref 0 0.8
vforce vout 0 0.8
@gates@
@trim@
vclk clk 0 pulse(0 1.8 2n 0.1n 0.1n 50n 100n)

.control
option temp=27
let full = @full_code@
let span = @span@
let resolution = @resolution@
let near = @near@

* a bracket [lo, hi] of VOUT - VREF in V; UP high below the threshold
let codes = vector(5)
let thresholds = vector(5)
let step = 0
let th0 = 0
let thfull = 0
let best = 0
let c = 0
let code = 0
let mag = 0
let level = 0
let lo = 0
let hi = 0
let mid = 0
let vv = 0
let n = 0
let u = 0
let th = 0
let gain = 0
* end of a decision
* A transient stops once UP has passed three quarters of its swing with the StrongARM's own set line high,
* because UP alone could show the SR latch leaving its start before the comparator decides.
stop when v(up) > 1.35 when v(xcore.xcmp_seta) > 0.9
stop when v(up) < 0.45 when v(xcore.xcmp_setb) > 0.9

while step < 5
  let code = 0
  if step = 1
    let code = full
  end
  if step = 2
    let code = c
  end
  if step = 3
    let code = c - 1
  end
  if step = 4
    let code = c + 1
  end
  if code > full
    let code = full
  end
  if code < -full
    let code = -full
  end
  let mag = abs(code)
@trim_alters@

  * threshold by bisection, one decision per transient
  let lo = -span
  let hi = span
  if step >= 2
    let lo = th0 + gain*code - near
    let hi = th0 + gain*code + near
  end
  while hi - lo > resolution
    let mid = (lo + hi)/2
    let vv = 0.8 + mid
    alter vforce dc=$&vv
    tran 20p @decision_end@ 0 100p
    let n = length(time)
    let u = v(up)[n-1]
    if abs(u - 0.9) < 0.4
      echo "trim undecided $&code $&mid $&u"
    end
    if u > 0.9
      let lo = mid
    else
      let hi = mid
    end
    destroy all
  end
  let th = (lo + hi)/2
  let codes[step] = code
  let thresholds[step] = th
  echo "trim threshold $&code $&th"
  if step = 0
    let th0 = th
  end
  if step = 1
    let thfull = th
    let gain = (thfull - th0)/full
    let c = floor(-th0/gain + 0.5)
  end
  let step = step + 1
end
.endc
.end
