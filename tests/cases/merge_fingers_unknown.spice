* A device that is neither a kit FET nor a MIM
.subckt cell a b vss
X0 a b sky130_fd_pr__res_high_po_0p35 l=10
.ends cell
