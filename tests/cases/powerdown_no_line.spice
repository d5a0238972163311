* a pixel alone, with no retina_line

.subckt retina_pixel VDD33 VE VSS VG VBI PD ROW_B SEL_B DSEL_B ISO SMO PI PS PS_NEXT
xdischarge PS PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2
.ends retina_pixel
