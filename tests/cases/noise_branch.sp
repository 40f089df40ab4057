noise_branch: one switched-capacitor branch into an integrator with an ideal amplifier
* A test input of tests/test_noise.py, not the IP. Ideal resistors stand for the branch's two
* closed switches in its transfer phase, and a noiseless voltage-controlled source of gain 1e5
* for the amplifier. Two copies, each differential (two independent sides), apart:
* a: the switches' thermal noise only. The amplifier holds its input at the reference, so each
*    side's Cs sees 2 rsw in series to fixed voltages: kT/Cs across it, a charge of 2kT Cs
*    differential through the branch.
* b: an input noise of the amplifier only (a noisy rn on cn, kT/cn a side, 16 MHz, in series
*    with the amplifier's input), with noiseless switches. The summing node follows it, the
*    branch moves Cs times it and Cf x (vo - vs) moves (Cs + Cp) times it.
.temp 27
.param cs=100f cf=200f cp=90f rsw=500 cn=10p rn=1k

.subckt side vcm nz noisy=1
Rt lp vcm {rsw} noisy={noisy}
Cs rp lp {cs}
Rs rp s {rsw} noisy={noisy}
Cp s 0 {cp}
Cf s o {cf}
Rdc s o 1e12 noisy=0
Eg g s nz 0 1
Ea o 0 vcm g 1e5
.ends side

Vcm vcm 0 0.3
Vq q 0 0
Xap vcm q side noisy=1
Xan vcm q side noisy=1
Rnp nzp 0 {rn}
Cnp nzp 0 {cn}
Rnn nzn 0 {rn}
Cnn nzn 0 {cn}
Xbp vcm nzp side noisy=0
Xbn vcm nzn side noisy=0

* charge through the branch, Cs x (right plate - left plate), and Cf x (vo - vs), differential, in pC
Eqa qa 0 vol='1e12*cs*(v(xap.rp) - v(xap.lp) - v(xan.rp) + v(xan.lp))'
Efa fa 0 vol='1e12*cf*(v(xap.o) - v(xap.s) - v(xan.o) + v(xan.s))'
Eqb qb 0 vol='1e12*cs*(v(xbp.rp) - v(xbp.lp) - v(xbn.rp) + v(xbn.lp))'
Efb fb 0 vol='1e12*cf*(v(xbp.o) - v(xbp.s) - v(xbn.o) + v(xbn.s))'

* .noise needs an input source; this one drives nothing
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k noisy=0

.control
foreach out qa fa qb fb
  noise v($out) vnin dec 20 1 1T
  setplot previous
  wrdata noise_branch_{$out}.txt onoise_spectrum
  setplot const
end
.endc
.end
