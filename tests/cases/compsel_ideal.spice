* Behavioural stand-in for spice/compsel.spice and the kit buffer, written for
* tests/test_compos_bench.py: a comparator with a known offset before the input swap (vpre,
* which the swap does not exchange) and one after it (vcmp, which it does). Not a model of
* the circuit; {vpre}, {vcmp} and {qmode} are filled in by the test.

.subckt sg13g2_buf_1 X A VDD VSS
Bx X VSS V=v(VDD,VSS)*(0.5+0.5*tanh(40*(v(A,VSS)-0.5*v(VDD,VSS))))
.ends sg13g2_buf_1

.subckt compsel vdd vss outp outn clk p1e swap comp_en q
* the comparator's input: outp - outn less vpre, crossed while swap is high, less vcmp
Bin d 0 V=(v(outp)-v(outn)-{vpre})*(1-2*u(v(swap)-0.5*v(vdd)))-{vcmp}
* strobed as compsel: comp_en high, p1e and clk low
Bs s 0 V=u(0.5*v(vdd)-v(p1e))*u(v(comp_en)-0.5*v(vdd))*u(0.5*v(vdd)-v(clk))
* q tracks the sign of d (qmode 1), or stays low (qmode 0), while strobed; holds otherwise
Bq 0 q I=1e-3*v(s)*({qmode}*v(vdd)*u(v(d))-v(q))
Cq q 0 1p
Rq q 0 1e12
.ends compsel
