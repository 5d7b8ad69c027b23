#------------------------------------------------------------------------------
# synth_sequencer.tcl  sequencer synthesis to sg13g2 standard cells
#------------------------------------------------------------------------------

yosys -import

# kit and cell set
if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
set liberty $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Map only to the kit cells that the sign-off configuration loads, because a
# bench fails on any other cell. Every other cell of the library is dont_use.
set config [open signoff/logram.toml]
set allowed [regexp -all -inline {sg13g2_[a-z0-9_]+} [read $config]]
close $config
set library [open $liberty]
set cells [regexp -all -inline {cell\s*\(\s*"?(sg13g2_[a-z0-9_]+)} [read $library]]
close $library
set dont_use {}
foreach {match cell} $cells {
  if {[lsearch -exact $allowed $cell] < 0} {
    lappend dont_use -dont_use $cell
  }
}

# sources
yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS --top sequencer rtl/sequencer.sv
yosys hierarchy -check -top sequencer

# generic synthesis
yosys synth -top sequencer -flatten

# cell mapping
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# Ports that share a net (pre_n and sa_pre_n) each get their own buffer.
yosys insbuf -buf sg13g2_buf_1 A X
yosys flatten
yosys opt_clean

# netlist
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr build/sequencer/sequencer.v
