* ============================================================================
* dq_pad.spice : pad load with kit ESD diodes
* ============================================================================
* The diodes give 72 fF at 0.2 V and tt; the pad metal and its route to the
* receivers make up the rest of the 200 fF.

.subckt dq_pad pad vdd vss
XD_VSS  vss pad sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=36   $ 40 um^2 each way carries CDM current at 36 fF
XD_VDD  pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=36   $ matched to the n-diode so the load is symmetric
Cw_pad  pad vss 128f                                             $ wire est. 50x50 um pad stack plus 150 um route
.ends dq_pad
