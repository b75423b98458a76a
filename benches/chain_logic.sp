whole channel with its logic, the decimator in Icarus through d_cosim
.include benches/channel_bench.inc
.include benches/decimator_frame.inc

.param iin = 0
* The decimator's bridges cut trtol to 1, as chain.sp sets it.
.option method=trap reltol=1e-3 klu rshunt=1e12
.control
save v(dec_code) v(q) v(vddd)
tran 25n 267.9u

* the decimator's code against the ones of q at the edges that it samples
let code = v(dec_code)[length(v(dec_code)) - 1]
if code < 0
  echo "chain_logic: no frame was stored"
  quit 1
end
let threshold = v(vddd)[0] / 2
let ones = 0
let k = 12
while k lt 268
  let t_sample = (k + 0.5) * 1e-6
  meas tran q_sample find v(q) at = $&t_sample
  let ones = ones + (q_sample gt threshold)
  let k = k + 1
end
let code_mismatch = abs(code - ones)
print code ones code_mismatch
.endc
.end
