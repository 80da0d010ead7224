* PRBS7 (x^7 + x^6 + 1) from seed as words of four bits on vd0_src to vd3_src: bit 4k + j on d(j)
* from t_words + k word_period, each change a 50 % to 50 % ramp of edge, all at 0 before the first
* word. Decks include it ahead of their own control block.
.control
let state = seed
let bits = vector(4*words)
let k = 0
while k < 4*words
  let b6 = floor(state/64)
  let b5 = floor(state/32) - 2*b6
  let bits[k] = b6 + b5 - 2*b6*b5
  let state = 2*state + bits[k] - 128*b6
  let k = k + 1
end

let line = 0
while line < 4
  let points = vector(4*words + 2)
  let points[0] = 0
  let points[1] = 0
  let count = 1
  let last = 0
  let k = 0
  while k < words
    let bit = bits[4*k + line]
    if bit <> last
      let t = t_words + k*word_period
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
  if line = 0
    alter @vd0_src[pwl] = stream
  end
  if line = 1
    alter @vd1_src[pwl] = stream
  end
  if line = 2
    alter @vd2_src[pwl] = stream
  end
  if line = 3
    alter @vd3_src[pwl] = stream
  end
  let line = line + 1
end
.endc
