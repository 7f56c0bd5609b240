* Trim search in .ac, from above as on chip: 8-code steps down from 127 until the comparator path
* (its inverting preamplifier's output, taken inverted) leads at the pilot's rising zero crossing,
* then bisection of the window from one code under that trial to one code over the last lagging
* one. Pins are set through the drivers' gains, so no trial needs a reset.
.options noopiter
.control
set num_threads=1
* every vector is made before the first analysis, so later plots still reach it
let step = 8
let trial = 127
let code = 0
let state = 0
let sample = 0
let low = 0
let high = 0
let bit = 0
let rest = 0
let level = 0
alter een gain = 1
alter ehalf gain = 0
dowhile state < 2
  let bit = 0
  let rest = trial
  dowhile bit < 7
    let level = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    alter e$&bit gain = $&level
    let bit = bit + 1
  end
  ac lin 1 36e6 36e6
  let sample = sin(cph(v(xdut.xcmp.on)-v(xdut.xcmp.op)) - cph(v(sp)-v(sn)))
  echo "trial $&trial $&sample"

* coarse steps
  if state = 0
    if sample > 0
      let state = 1
      let low = trial - 1
      if low < 0
        let low = 0
      end
      let high = trial + step + 1
      if high > 128
        let high = 128
      end
    else
      if trial = 0
        let code = 0
        let state = 2
      end
      let trial = trial - step
      if trial < 0
        let trial = 0
      end
    end
  else
* bisection
    if sample > 0
      let low = trial
    else
      let high = trial
    end
  end
  if state = 1
    if high - low > 1
      let trial = floor((low + high) / 2)
    else
      let code = low
      let state = 2
    end
  end
end

* trimmed: code held, half-LSB cell on, comparator off
let bit = 0
let rest = code
dowhile bit < 7
  let level = rest - 2 * floor(rest / 2)
  let rest = floor(rest / 2)
  alter e$&bit gain = $&level
  let bit = bit + 1
end
alter ehalf gain = 1
alter een gain = 0
echo "trim_code = $&code"
.endc
