* Differential binary-weighted DAC: both arrays, their drivers and input TGs
.include bpdrv.spice

.subckt cdac XP XN VINP VINN VREFP VREFN TRK DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 VDD VSS
* MIM unit 2 x 2 um, the smallest legal; bit k one instance, m = mult = 2^k (own mismatch draw)
* the N side takes NOT DPk (DR-1)

* bit 9: 512 units a side
XCP9 XP BPP9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512
XDP9 BPP9 TRK DP9 VINP VREFP VREFN VDD VSS bpdrv k=512
XIN9 DP9 DPN9 VDD VSS bpdrv_inv
XCN9 XN BPN9 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=512 mult=512
XDN9 BPN9 TRK DPN9 VINN VREFP VREFN VDD VSS bpdrv k=512
* bit 8: 256 units a side
XCP8 XP BPP8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256
XDP8 BPP8 TRK DP8 VINP VREFP VREFN VDD VSS bpdrv k=256
XIN8 DP8 DPN8 VDD VSS bpdrv_inv
XCN8 XN BPN8 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256
XDN8 BPN8 TRK DPN8 VINN VREFP VREFN VDD VSS bpdrv k=256
* bit 7: 128 units a side
XCP7 XP BPP7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128 mult=128
XDP7 BPP7 TRK DP7 VINP VREFP VREFN VDD VSS bpdrv k=128
XIN7 DP7 DPN7 VDD VSS bpdrv_inv
XCN7 XN BPN7 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128 mult=128
XDN7 BPN7 TRK DPN7 VINN VREFP VREFN VDD VSS bpdrv k=128
* bit 6: 64 units a side
XCP6 XP BPP6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64 mult=64
XDP6 BPP6 TRK DP6 VINP VREFP VREFN VDD VSS bpdrv k=64
XIN6 DP6 DPN6 VDD VSS bpdrv_inv
XCN6 XN BPN6 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64 mult=64
XDN6 BPN6 TRK DPN6 VINN VREFP VREFN VDD VSS bpdrv k=64
* bit 5: 32 units a side
XCP5 XP BPP5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32
XDP5 BPP5 TRK DP5 VINP VREFP VREFN VDD VSS bpdrv k=32
XIN5 DP5 DPN5 VDD VSS bpdrv_inv
XCN5 XN BPN5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32 mult=32
XDN5 BPN5 TRK DPN5 VINN VREFP VREFN VDD VSS bpdrv k=32
* bit 4: 16 units a side
XCP4 XP BPP4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16
XDP4 BPP4 TRK DP4 VINP VREFP VREFN VDD VSS bpdrv k=16
XIN4 DP4 DPN4 VDD VSS bpdrv_inv
XCN4 XN BPN4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16 mult=16
XDN4 BPN4 TRK DPN4 VINN VREFP VREFN VDD VSS bpdrv k=16
* bit 3: 8 units a side
XCP3 XP BPP3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
XDP3 BPP3 TRK DP3 VINP VREFP VREFN VDD VSS bpdrv k=8
XIN3 DP3 DPN3 VDD VSS bpdrv_inv
XCN3 XN BPN3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8 mult=8
XDN3 BPN3 TRK DPN3 VINN VREFP VREFN VDD VSS bpdrv k=8
* bit 2: 4 units a side
XCP2 XP BPP2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
XDP2 BPP2 TRK DP2 VINP VREFP VREFN VDD VSS bpdrv k=4
XIN2 DP2 DPN2 VDD VSS bpdrv_inv
XCN2 XN BPN2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4 mult=4
XDN2 BPN2 TRK DPN2 VINN VREFP VREFN VDD VSS bpdrv k=4
* bit 1: 2 units a side
XCP1 XP BPP1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XDP1 BPP1 TRK DP1 VINP VREFP VREFN VDD VSS bpdrv k=2
XIN1 DP1 DPN1 VDD VSS bpdrv_inv
XCN1 XN BPN1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2 mult=2
XDN1 BPN1 TRK DPN1 VINN VREFP VREFN VDD VSS bpdrv k=2
* bit 0: 1 unit a side
XCP0 XP BPP0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
XDP0 BPP0 TRK DP0 VINP VREFP VREFN VDD VSS bpdrv k=1
XIN0 DP0 DPN0 VDD VSS bpdrv_inv
XCN0 XN BPN0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
XDN0 BPN0 TRK DPN0 VINN VREFP VREFN VDD VSS bpdrv k=1
* dummy unit a side: P to VREFN, N to VREFP, so no half-LSB shift
XCPD XP BPPD sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
XDPD BPPD TRK VSS VINP VREFP VREFN VDD VSS bpdrv k=1
XCND XN BPND sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
XDND BPND TRK VDD VINN VREFP VREFN VDD VSS bpdrv k=1

.ends cdac
