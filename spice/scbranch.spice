* Switched-capacitor branch, both sides: samples in ps against vcmo, transfers in pt at vcmi

.subckt scbranch vdd vss inp inn sump sumn vcmo vcmi ps pseb pt w=10u l=10u
* SAMPLE
xlp vdd vss ps inp lp sw_boot          $ signal passes at 0.35 to 0.75 V, bootstrapped
xln vdd vss ps inn ln sw_boot
xrp rp vcmo pseb vss sw_n              $ right plate opens first, on the boosted early phase
xrn rn vcmo pseb vss sw_n

* TRANSFER
xtp lp vcmi pt vss sw_n                $ 0.3 V node, plain gate
xtn ln vcmi pt vss sw_n
xsp rp sump pt vss sw_n
xsn rn sumn pt vss sw_n

* CAPACITORS
xcp rp lp cap_cmim w={w} l={l}         $ top plate on the summing side, bottom plate driven
xcn rn ln cap_cmim w={w} l={l}
xwlp lp vss cparasitic c=8f            $ bottom plate to substrate and wiring, estimated
xwln ln vss cparasitic c=8f
xwrp rp vss cparasitic c=10f           $ right plate wiring, the plan's allowance for a drawn integrator
xwrn rn vss cparasitic c=10f
.ends scbranch
