if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    error "PDK_ROOT is not set; it must name the folder that holds sky130A"
}
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# abc otherwise takes lpflow_isobufsrc_1, an isolation cell, for the range decode
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

# cell mapping
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean

# output drivers
yosys iopadmap -outpad sky130_fd_sc_hd__buf_2 A:X -bits
yosys opt_clean
yosys rename -enumerate

# gate-level netlist
yosys read_liberty -lib -ignore_miss_func $liberty
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr build/rtl/tropa_ctrl.v
yosys delete =A:blackbox

# kit port order
# write_spice orders each instance by the module of its cell type, and the
# liberty pin order is not the kit netlist's, so the blackboxes are made from
# the kit's own .subckt lines
set spice_file [open $kit/spice/sky130_fd_sc_hd.spice]
set kit_spice [read $spice_file]
close $spice_file
regsub -all {\n\+} $kit_spice { } kit_spice

set stub_name build/rtl/sky130_fd_sc_hd_stubs.v
set stub_file [open $stub_name w]
foreach line [split $kit_spice \n] {
    if {![regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pin_text]} {
        continue
    }
    set pins {}
    foreach token [regexp -all -inline {\S+} $pin_text] {
        if {[string first = $token] >= 0} {
            break
        }
        lappend pins $token
    }
    set pin_list [join $pins {, }]
    puts $stub_file "(* blackbox *)\nmodule $cell ($pin_list);\n    inout $pin_list;\nendmodule\n"
}
close $stub_file
yosys read_verilog -lib $stub_name

# power pins
yosys add -inout vdd 1 tropa_ctrl
yosys add -inout vss 1 tropa_ctrl
yosys cd tropa_ctrl
set cell_list [yosys tee -q -s result.string select -list t:sky130_fd_sc_hd__*]
foreach cell [split [string trim $cell_list] \n] {
    set cell [lindex [split $cell /] end]
    yosys connect -port $cell VPWR vdd
    yosys connect -port $cell VPB vdd
    yosys connect -port $cell VGND vss
    yosys connect -port $cell VNB vss
}
yosys cd

# write_spice leaves the .subckt line off the top module
yosys setattr -mod -unset top tropa_ctrl

# spice netlist
yosys logger -werror "Guessing order of ports"
yosys write_spice -neg vss -pos vdd build/rtl/tropa_ctrl.spice
