* static trim code read back at the up-shifter outputs, codes 85 and 42
* ==============================================================================
* readback.spice : trim code through the up-shifters
* ==============================================================================

.param vdd=3.3 vdd_logic=1.8 code=85
.include pixel_static.spice

* no photon
Vtrig  trig 0 0

.control
set num_threads=1
save v(vdd) v(xpixel.trim33_0) v(xpixel.trim33_1) v(xpixel.trim33_2)
+ v(xpixel.trim33_3) v(xpixel.trim33_4) v(xpixel.trim33_5) v(xpixel.trim33_6)

let readback_errors = 0
let measure_failures = 0

* ------------------------------------------------------------------------------
* Two codes with alternating bits
* ------------------------------------------------------------------------------
foreach code 85 42
  alterparam code=$code
  reset
  tran 20p 20n

  let top = -1
  meas tran top find v(vdd) at=19n

  * a failed supply measure counts every bit of the code as wrong
  if top lt 1
    let measure_failures = measure_failures + 1
    let readback_errors = readback_errors + 7
  else
    let half = top/2
    let bit = 0
    let weight = 1
    while bit lt 7
      let level = -1
      meas tran level find v(xpixel.trim33_$&bit) at=19n
      let expected = floor($code/weight) - 2*floor($code/(2*weight))
      if level lt -0.5
        let measure_failures = measure_failures + 1
        let readback_errors = readback_errors + 1
      else
        let read = level gt half
        if read ne expected
          let readback_errors = readback_errors + 1
          echo code $code bit $&bit reads $&level V
        end
      end
      let bit = bit + 1
      let weight = 2*weight
    end
  end
end

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
if measure_failures gt 0
  echo readback measures failed: $&measure_failures
end
print readback_errors
.endc

.end
