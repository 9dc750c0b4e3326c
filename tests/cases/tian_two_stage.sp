Tian probe on a two-stage loop of known gain, for tests/test_stability.py
* The loop gain is gm1*gm2*Zm*(Zo||Zi): the driving side x has Zo = ro||co, the driven side y has
* Zi = ri||ci. It writes tian_two_stage.txt in the columns that stability.read_probe reads.
g1 m 0 y 0 1m
rm m 0 10k
cm m 0 1p
g2 0 x m 0 1m
ro x 0 20k
co x 0 0.2p
vprobe y x dc 0 ac 1
iprobe 0 x dc 0 ac 0
ri y 0 5k
ci y 0 0.5p
.control
ac dec 10 1k 10g
let vor = real(v(x))
let voi = imag(v(x))
let vir = real(v(y))
let vii = imag(v(y))
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 10 1k 10g
let ipr = real(i(vprobe))
let ipi = imag(i(vprobe))
wrdata tian_two_stage.txt ac1.vor ac1.voi ac1.vir ac1.vii ipr ipi
.endc
.end
