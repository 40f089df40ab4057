* stopband: whole core at trim 32, four small tones at once, droop and rejection

.include ../spice/ullscf_core.spice
.include harness.spice

* INPUT: 0.1 Vppd differential for each of 200 kHz, 1.25, 2.125 and 3 MHz, 200 ohm a side
vsp1 srcp 0 sin(0.55 0.025 200k 0 0 0)
vsp2 srcp2 srcp sin(0 0.025 1.25meg 0 0 0)
vsp3 srcp3 srcp2 sin(0 0.025 2.125meg 0 0 0)
vsp4 srcp4 srcp3 sin(0 0.025 3meg 0 0 0)
vsn1 srcn 0 sin(0.55 0.025 200k 0 0 180)
vsn2 srcn2 srcn sin(0 0.025 1.25meg 0 0 180)
vsn3 srcn3 srcn2 sin(0 0.025 2.125meg 0 0 180)
vsn4 srcn4 srcn3 sin(0 0.025 3meg 0 0 180)
rsp srcp4 inp 200
rsn srcn4 inn 200


* The whole core runs at reltol 2e-4: 1e-4 doubles its time points, and 1e-3 stopped at phase
* edges with "timestep too small" at vcmo.
.options reltol=2e-4
.tran 0.5n 12.01u uic
.save v(outp) v(outn)

.control
run
wrdata stopband_out.txt v(outp) v(outn)
.endc
.end
