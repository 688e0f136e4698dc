# OpenROAD: synthesised sequencer to SPICE in the kit's port order
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set hd $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd
set netlist build/seq/brz_sequencer.v
set output build/seq/brz_sequencer.spice

read_lef $hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $hd/lef/sky130_fd_sc_hd.lef
read_liberty $hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $netlist
link_design brz_sequencer

# supplies
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

write_cdl -masters $hd/cdl/sky130_fd_sc_hd.cdl $output.cdl

# write_cdl sorts the ports and leaves out the supplies, so the header is
# rebuilt in the Verilog port order with VPWR VGND last
set file [open $netlist]
regexp {module\s+brz_sequencer\s*\(([^)]*)\)} [read $file] -> ports
close $file
set ports [concat [regexp -all -inline {[^\s,]+} $ports] VPWR VGND]

set file [open $output.cdl]
set lines [split [read $file] \n]
close $file
set header [lsearch -regexp $lines {^\.SUBCKT brz_sequencer }]
if {$header < 0} {
  error "no brz_sequencer subcircuit in $output.cdl"
}
set written [lrange [lindex $lines $header] 2 end]
if {[lsort $written] ne [lsort [lrange $ports 0 end-2]]} {
  error "ports written ($written) differ from the netlist ($ports)"
}
lset lines $header ".SUBCKT brz_sequencer $ports"

set file [open $output w]
puts -nonewline $file [join $lines \n]
close $file
file delete $output.cdl
