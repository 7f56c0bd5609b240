* Trim search in .ac, from above as on chip: 8-code steps down from 127 until the
* comparator path (its inverting preamplifier's output, taken inverted) leads at the pilot's rising zero crossing, then bisection of the
* window from one code under that trial to one code over the last lagging one.
.control
set num_threads=1
* every vector is made before the first analysis, so later plots still reach it
let step = 8
let code = 127
let state = 0
let sample = 0
let low = 0
let high = 0
let mid = 0
alterparam enable = 1
dowhile state = 0
  alterparam code = $&code
  reset
  ac lin 1 36e6 36e6
  let sample = sin(cph(v(xdut.xcmp.on)-v(xdut.xcmp.op)) - cph(v(sp)-v(sn)))
  echo "trial $&code $&sample"
  if sample > 0
    let state = 1
  else
    if code = 0
      let state = 2
    else
      let code = code - step
      if code < 0
        let code = 0
      end
    end
  end
end
if state = 1
  let low = code - 1
  if low < 0
    let low = 0
  end
  let high = code + step + 1
  if high > 128
    let high = 128
  end
  dowhile high - low > 1
    let mid = floor((low + high) / 2)
    alterparam code = $&mid
    reset
    ac lin 1 36e6 36e6
    let sample = sin(cph(v(xdut.xcmp.on)-v(xdut.xcmp.op)) - cph(v(sp)-v(sn)))
    echo "bisect $&mid $&sample"
    if sample > 0
      let low = mid
    else
      let high = mid
    end
  end
  let code = low
end
alterparam code = $&code
alterparam half = 1
alterparam enable = 0
reset
echo "trim_code = $&code"
.endc
