* REFERENCE CURRENT PROBE
* The reference current flows through the bias block's degeneration string,
* which keeps its label (degen) once the block is drawn, so the current is
* v(degen) over the string's resistance. A copy of the string in the same kit
* device, at the same corner and temperature, gives that resistance as
* v(string_probe)/i(vstring_probe). The copy is driven at about the string's
* own drop (75 mV at tt).
vstring_probe string_probe 0 dc 0.075
xstring_probe1 string_probe string_probe1 0 sky130_fd_pr__res_high_po_0p69 w=0.69 l=78.66
xstring_probe2 string_probe1 string_probe2 0 sky130_fd_pr__res_high_po_0p69 w=0.69 l=78.66
xstring_probe3 string_probe2 string_probe3 0 sky130_fd_pr__res_high_po_0p69 w=0.69 l=78.66
xstring_probe4 string_probe3 0 0 sky130_fd_pr__res_high_po_0p69 w=0.69 l=78.66
