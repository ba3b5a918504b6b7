* comparator threshold, production trim and trim range
* template: python3 -m dldo_sizer.cmpbench decks fills the @fields@ from design/dldo.toml into build/benches
.option noinit
.param vdd=1.8
.param code=0 vs={vdd}
.param mag={abs(code)}

xdut clk vref vfb up upb @trim_nets@ vsup vss cmp
vsup vsup 0 {vs}
vss vss 0 0
vref vref 0 0.8
vfb vfb 0 0.8
vclk clk 0 pulse(0 {vs} 0 0.1n 0.1n 50.3n 100n)
btemp tk 0 v=temper
bud ud 0 v=v(up)-v(upb)

* kept vectors
.save v(ud) v(tk) v(vsup) v(xdut.seta) v(xdut.setb)

* trim code lines
@trim_lines@

.control
* search range
let full = @search_full@
let unit = @search_span@/full
let reach = @trim_reach@

* corner conditions
* Vectors are made here, before any analysis, so that they live in the const plot and survive destroy all.
let tcorner = 0
let vcorner = 0
let vnow = 0
let half = 0
let guess = 0
let width = 0
let stride = 0
let lo = 0
let hi = 0
let mid = 0
let u = 0
let open = 0
let least = 0
let lofound = 0
let hifound = 0
let low = 0
let high = 0
let th = 0
let th0 = 0
let thfull = 0
let thcode = 0
let thbest = 0
let thraw = 0
let ratio = 1
let same = 0
let rebuild = 0
let mag = 0
let level = 0
op
let tcorner = v(tk)
let vcorner = v(vsup)
if abs(tcorner - 27) < 0.01 & abs(vcorner - 1.8) < 1e-3
  let same = 1
end
echo "corner $&tcorner $&vcorner" > offset.dat
echo "range @search_span@ $&full" >> offset.dat
echo "trim @trim_bits@ @full_code@" >> offset.dat
destroy all

* nominal conditions
let tnow = 27
let vnow = 1.8
alterparam vs=1.8

* trim plan
let fullcode = @full_code@
let fs = fullcode
let c = 0
let best = 0
let bestabs = 1e9
let gain = 0
let step = 0
while step < 9

  * code of this step
  let code = 0
  if step = 1
    let code = fs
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
  if step = 7
    let code = best
  end
  * full scale at the corner, with the sign that the trim used
  if step = 8
    let code = fs
  end
  if code > fullcode
    let code = fullcode
  end
  if code < -fullcode
    let code = -fullcode
  end

  * corner conditions
  if step = 6
    let tnow = tcorner
    let vnow = vcorner
    alterparam vs=$&vcorner
  end
  * circuit rebuild
  * Only the nominal start, the code 0 check and the corner rebuild the circuit with alterparam and reset,
  * and the other steps set the trim lines with alter. Code 0 again therefore still shows whether the
  * mismatch survives a reset. Reset brings back the corner's .temp and clears the stops.
  let rebuild = 0
  if step = 0 | step = 5 | step = 6
    let rebuild = 1
  end
  if rebuild
    alterparam code=$&code
    reset
    option temp=$&tnow

    * end of a decision
    * A decision ends once UP and UPB are half a supply apart with the StrongARM's own set line high.
    * UP alone could show the SR latch leaving its metastable start before the StrongARM decides.
    let half = 0.5*vnow
    stop when v(ud) > $&half when v(xdut.seta) > $&half
    stop when v(ud) < -$&half when v(xdut.setb) > $&half
  else
    * trim lines
    let mag = abs(code)
@trim_alters@
  end

  * first bracket
  * A search halves a bracket around the threshold that earlier searches predict, and a bracket end
  * counts only once a decision has confirmed it. An end that fails moves out twice as far each time,
  * so a poor guess costs decisions, never a different result.
  let guess = 0
  let width = 1024
  if step = 1
    let guess = th0 - 1.5*reach*fs/fullcode
    let width = floor(1.5*reach)
  end
  if step = 2
    let guess = th0 - gain*code
    let width = 256
  end
  if step >= 3
    if step <= 4
      let guess = thcode - gain*(code - c)
      let width = 32
    end
  end
  if step = 5
    let guess = th0
    let width = 1
  end
  if step = 6
    let guess = th0
    let width = 128
  end
  if step = 7
    let guess = thraw - (th0 - thbest)
    let width = 256
  end
  if step = 8
    let guess = thraw - (th0 - thfull)*ratio
    let width = 256
  end
  * a corner at 27 C and 1.8 V repeats the nominal searches, so their results are confirmed directly
  if step >= 6
    if same
      let width = 1
    end
  end
  let lo = floor(guess + 0.5 - width/2)
  let hi = lo + width
  let stride = width
  let lofound = 0
  let hifound = 0
  if lo <= -full
    let lo = -full
    let lofound = 1
  end
  if hi >= full
    let hi = full
    let hifound = 1
  end

  * threshold search
  let undecided = 0
  let t = 0
  let s = 0
  let open = 1
  while open
    let mid = floor((lo + hi)/2)
    if hi - lo <= 1
      let mid = lo
      if lofound
        let mid = hi
      end
    end

    * one decision, until it ends or the CLK high phase is nearly over
    * a 20 ps step already moves the threshold by one search unit, so the step is held at 10 ps
    let vv = 0.8 + mid*unit
    alter vfb dc=$&vv
    tran 10p 50n 0 10p
    let n = length(time)
    let u = v(ud)[n-1]
    let t = v(tk)[0]
    let s = v(vsup)[0]
    if abs(u) < 0.5*s
      let undecided = undecided + 1
    end

    * bracket update
    if u > 0
      if mid = hi
        let stride = 2*stride
        let hi = mid + stride
        let hifound = 0
        if hi >= full
          let hi = full
          let hifound = 1
        end
      end
      let lo = mid
      let lofound = 1
    else
      if mid = lo
        let stride = 2*stride
        let lo = mid - stride
        let lofound = 0
        if lo <= -full
          let lo = -full
          let lofound = 1
        end
      end
      let hi = mid
      let hifound = 1
    end
    let low = -full
    if lofound
      let low = lo
    end
    let high = full
    if hifound
      let high = hi
    end
    if high - low = 1
      let open = 0
    end

    * neighbour codes
    * A neighbour of the computed code is left unfinished once it can no longer beat the best, because
    * only the best one's threshold is used. Ties go to the lower code.
    if step >= 3
      if step <= 4
        let least = 0
        if low + 0.5 > 0
          let least = low + 0.5
        end
        if high - 0.5 < 0
          let least = 0.5 - high
        end
        if least > bestabs
          let open = 0
        end
        if least = bestabs
          if code > best
            let open = 0
          end
        end
      end
    end
    destroy all
  end
  echo "search $&step $&code $&t $&s $&low $&high $&undecided" >> offset.dat
  let th = (low + high)/2

  * trim code
  if step = 0
    let th0 = th
    if th0 < 0
      let fs = -fullcode
    end
  end
  if step = 1
    let thfull = th
    let gain = (th0 - th)/fs
    if gain > 0
      let c = floor(abs(th0)/gain + 0.5)
      if c > fullcode
        let c = fullcode
      end
      if th0 < 0
        let c = -c
      end
    end
    echo "code $&c" >> offset.dat
  end
  if step = 2
    let thcode = th
  end
  if step >= 2
    if step <= 4
      if high - low = 1
        if abs(th) < bestabs | abs(th) = bestabs & code < best
          let best = code
          let bestabs = abs(th)
          let thbest = th
        end
      end
    end
  end
  if step = 4
    echo "best $&best" >> offset.dat
  end
  if step = 6
    let thraw = th
  end

  * corner over nominal correction, for the full-scale guess
  if step = 7
    if abs(th0 - thbest) >= 32
      let ratio = (thraw - th)/(th0 - thbest)
    end
    if ratio < 0.5
      let ratio = 0.5
    end
    if ratio > 2
      let ratio = 2
    end
  end

  let step = step + 1
end
.endc
.end
