* PRBS7 (x^7 + x^6 + 1) on the two drivers' sources vsl_src and vsr_src, from seed_l and seed_r, one
* bit a UI from t_bits_l and t_bits_r, each change a 50 % to 50 % ramp of edge from the previous level,
* both at 0 before their first bit. Decks include it ahead of their own control block.
.control
let side = 0
while side < 2
  if side = 0
    let state = seed_l
    let start = t_bits_l
  else
    let state = seed_r
    let start = t_bits_r
  end
  let points = vector(4*bits + 2)
  let points[0] = 0
  let points[1] = 0
  let count = 1
  let last = 0
  let k = 0
  while k < bits
    let b6 = floor(state/64)
    let b5 = floor(state/32) - 2*b6
    let bit = b6 + b5 - 2*b6*b5
    let state = 2*state + bit - 128*b6
    if bit <> last
      let t = start + k*ui
      let points[2*count] = t
      let points[2*count + 1] = last*vdd
      let points[2*count + 2] = t + edge
      let points[2*count + 3] = bit*vdd
      let count = count + 2
      let last = bit
    end
    let k = k + 1
  end
  let stream = points[0,2*count - 1]
  if side = 0
    alter @vsl_src[pwl] = stream
  else
    alter @vsr_src[pwl] = stream
  end
  let side = side + 1
end
.endc
