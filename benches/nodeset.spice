* NETWORK NODESETS
* res_xhigh_po's voltage-dependent body lets the DC solver settle on a false
* point with the network's nodes at hundreds of volts (seen on a mismatch
* sample at tt), so the DC testbenches seed the network's ports near their
* levels. Transient testbenches start from zero supply and need none.
.nodeset v(xchannel.fb1)=0.5 v(xchannel.fb2)=0.5 v(xchannel.v1)=0.49 v(vmid)={vdd/2} v(out)={vdd/2}
