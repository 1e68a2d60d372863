* topsw: top-plate switches of the DAC. While TOP = 1, XP and XN each go to VCM and to each other
* (bottom-plate sampling: TOP opens half a clock cycle before the input TGs, so the sampled charge does
* not depend on the input TGs' signal-dependent injection).
* Three identical low-Vt TGs (DR-3: VCM sits near mid-rail, where a standard-Vt TG has its dead band:
* at ss, 1.62 V, -40 C the standard nfet sees Vgs = 0.81 V against Vth ~0.75 V with body effect, and
* the standard pfet is off).
* Size: what the top plates need is small conductance but very little leakage. While they float
* (3.4 us of conversion) the top plates swing up to +/-0.6 V about VCM, and their charge must hold to
* well under 1/4 LSB (5.7 fC on 9.5 pF): a few nA of leakage at ff, 105 C at most. Long lvt
* devices: wn = 4 um, wp = 8 um at L = 0.5 um (W/L 8 and 16; at minimum L and 20/40 um the open
* switches leaked ~0.5 uA at ff, 105 C). On, each is about 3 kOhm at ss, 1.62 V, -40 C (1/2 um at
* L = 0.5 gave ~12 kOhm: a 74 ns aperture delay and 0.9 LSB of residual error in the track bench):
* the XP-XN switch gives the differential top plate a time constant of ~15 ns on Ct/2, settled many
* times over in the 1.56 us of track. It sets a constant sampling (aperture) delay, linear in the input, not a
* signal-dependent one. Small devices also inject little charge when TOP opens (a few fC, common mode).
* The XP and XN paths are mirror images (same TG, same TOPB edge), so the injection is common mode.
* Devices: w, l in um (the kit scales by 1 um); ad = as = w * 0.29 um^2, pd = ps = 2 * (w + 0.29) um.
.subckt topsw XP XN VCM TOP VDD VSS
* TOPB made locally: a minimum inverter drives the three TGs' pfet gates (3 x 8 um x 0.5 um) in about 1 ns
XMIN TOPB TOP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP TOPB TOP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP XP VCM TOP TOPB VDD VSS tgate wn=4 wp=8 l=0.5
XTN XN VCM TOP TOPB VDD VSS tgate wn=4 wp=8 l=0.5
XTD XP XN TOP TOPB VDD VSS tgate wn=4 wp=8 l=0.5
* wire loads: TOPB to the three TGs (~60 um of met1), the VCM stubs to the two side switches (~40 um)
CwTOPB TOPB VSS 8f
.ends topsw
