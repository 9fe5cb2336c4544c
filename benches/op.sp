tamgauge op: headroom of every transistor in the running channel
.include benches/bridge.spice
.include benches/reference_probe.spice
.include spice/tamgauge_channel.spice

* A short instance name keeps the block paths readable in the margin
* table, whose device column is cut at 21 characters.
xc vdd 0 inp inn out vmid 0 tamgauge_channel
.nodeset v(xc.fb1)=0.5 v(xc.fb2)=0.5 v(xc.v1)=0.49 v(vmid)={vdd/2} v(out)={vdd/2}
vsig inp bridge_p dc 0

.control
set num_threads=1
op

* A dead reference gives margins that mean nothing, so print none.
let reference_ua = v(xc.xbias.degen)*abs(i(vstring_probe))/v(string_probe)*1e6
echo "reference current $&reference_ua uA"
let supply = v(vdd)
echo "supply $&supply V"
if (reference_ua < 0.30) | (reference_ua > 0.85)
  echo "op: reference current outside 0.30 to 0.85 uA, no figure"
  quit 0
end

* MARGIN TABLE
* scripts/op_margins.tcl takes the least Vds - Vdsat of each block from this
* table, by block prefix, so extracted blocks with renumbered devices are
* read the same way as schematics. Devices that sit off by design (dummies
* and the start-up once the core runs) are left out there by their current,
* and the power-down switches that conduct by their Vds and Vgs. The
* schematics hold one such switch, the mid-rail's divider switch, drawn as
* two halves in parallel.
echo "switches expected 2"
show m : vds vgs vdsat id
.endc
.end
