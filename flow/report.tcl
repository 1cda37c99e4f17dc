# Routed hamsub_cal timing and power

set corner $::env(HAMSUB_CORNER)
set results $::env(HAMSUB_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
    typ sg13g2_stdcell_typ_1p20V_25C.lib
}

# The platform has one nominal extraction rules file, so the RC corners are taken as the
# nominal wiring scaled by 10 percent, up at the slow corner and down at the fast one.
set wire_scale [dict get {slow 1.1 fast 0.9 typ 1.0} $corner]

# Load the corner's Liberty and the routed design
puts "reading $corner Liberty and 6_final.odb"
read_liberty $platform/lib/[dict get $libraries $corner]
read_db $results/6_final.odb
read_sdc $::env(HAMSUB_ROOT)/flow/hamsub_cal.sdc
set_propagated_clock [all_clocks]

# Extract the routed wires
puts "extracting parasitics, wiring scaled by $wire_scale"
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
adjust_rc -res_factor $wire_scale -cc_factor $wire_scale -gndc_factor $wire_scale
set spef $results/report_$corner.spef
write_spef $spef
read_spef $spef

# Check constraints and drive limits
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print a figure for signoff
proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

# Report the worst slack of the corner's own check
proc worst {side} {
    set slack [sta::worst_slack -$side]
    if {abs($slack) > 1e6} {
        error "no constrained $side path"
    }
    return $slack
}

switch $corner {
    slow {
        report_checks -path_delay max -format full_clock -fields {slew capacitance fanout}
        report_tns
        figure setup_slack_ns [worst max]
    }
    fast {
        report_checks -path_delay min -format full_clock -fields {slew capacitance fanout}
        figure hold_slack_ns [worst min]
    }
    typ {
        # Set comp_mid to a fresh decision each cycle and hold rst_n
        set_power_activity -input -activity 0.1
        set_power_activity -input_ports comp_mid -activity 0.5
        set_power_activity -input_ports rst_n -activity 0.0
        # Take the total from the power report
        set power_file $results/report_power_typ.txt
        report_power -digits 6 > $power_file
        set text [read [open $power_file]]
        puts $text
        if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total]} {
            error "report_power gave no total"
        }

        # Count placed cells without fill
        set cells 0
        set area 0.0
        set dbu [[ord::get_db_block] getDbUnitsPerMicron]
        foreach inst [[ord::get_db_block] getInsts] {
            set master [$inst getMaster]
            if {[$master getType] eq "CORE_SPACER" || [$master isPad] || [$master isBlock]} continue
            incr cells
            set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
        }
        report_design_area
        puts "cell_count = $cells"
        figure area_um2 $area
        figure power_uw [expr {$total * 1e6}]
    }
}
