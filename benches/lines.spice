* meldflash boosted line for the benches

* A bootstrap with the load of a whole line: the gates of the switches that the bench
* leaves out, their channels on the line's source as while they track, and the line's
* estimated wire, as in flash.spice.
.subckt flash_bench_line on source line vdd others=24
Xboot on source line vdd 0 flash_bootstrap
XLswitches source line source 0 sky130_fd_pr__nfet_01v8 w={others} l=0.15 nf=1 ad={0.29*others} as={0.29*others} pd=0 ps=0
Cw line 0 30f
.ends flash_bench_line
