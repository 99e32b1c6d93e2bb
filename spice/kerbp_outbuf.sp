* kerbp decision copies and output drivers

.subckt kerbp_outbuf qa qb p1 p2 clko da2 da2b db2 db2b douta doutb clkout vddd vss
* RES2 takes a copy of each decision, transparent while the copy may change
* (A during p1, B during p2) and held through that path's RES2 transfer.
* The kit's latch drives the 2x DAC switch gates and 8 fF of wire in 0.3 ns.
xcopya qa p1 vss vss vddd vddd da2 da2b sky130_fd_sc_hd__dlxbp_1
xcopyb qb p2 vss vss vddd vddd db2 db2b sky130_fd_sc_hd__dlxbp_1

* Output drivers, both bits captured on the rising edge of CLKOUT; buf_2 keeps
* the comparator's SR latch away from the pad's 20 fF.
xouta qa vss vss vddd vddd douta sky130_fd_sc_hd__buf_2
xoutb qb vss vss vddd vddd doutb sky130_fd_sc_hd__buf_2
xoutc clko vss vss vddd vddd clkout sky130_fd_sc_hd__buf_2
.ends kerbp_outbuf
