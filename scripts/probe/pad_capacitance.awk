BEGIN {
    BAND_LOW = 0.2
    BAND_HIGH = 0.8
    CELL = "sky130_fd_io__top_gpiov2"
}

# DECK LINES
/^\.include / && $2 !~ /\/libs\.tech\// {
    netlists++
    if (NETLIST != "") $0 = ".include " NETLIST
    included = $2
}

/^XDUT / { dut = $0 }

/^S_PAD_HOLD / { hold = tolower($NF) }

/^\.model / && tolower($3) == "sw" {
    for (i = 4; i <= NF; i++) if ($i ~ /^ron=/) on_resistance[tolower($2)] = substr($i, 5)
}

/^alter @v_pad_drive\[pulse\] = \[/ {
    low = $5
    high = $6
}

/^meas tran charge_rise integ i\(v_pad_drive\) / { rises++ }

{ print }

# PROBE MEASURES
/^meas tran charge_fall integ i\(v_pad_drive\) / {
    falls++
    if (rises != falls || high + 0 <= low + 0) fail("no PAD ramp before the PAD charge measures")
    emit()
}

function emit(    swing) {
    swing = high - low
    print ""
    print "* THRESHOLD BAND"
    print "meas tran band_from_rise when v(PAD)=" low + BAND_LOW * swing " rise=1"
    print "meas tran band_to_rise when v(PAD)=" low + BAND_HIGH * swing " rise=1"
    print "meas tran band_from_fall when v(PAD)=" low + BAND_HIGH * swing " fall=1"
    print "meas tran band_to_fall when v(PAD)=" low + BAND_LOW * swing " fall=1"
    print "meas tran band_charge_rise integ i(v_pad_drive) from=$&band_from_rise to=$&band_to_rise"
    print "meas tran band_charge_fall integ i(v_pad_drive) from=$&band_from_fall to=$&band_to_fall"
    print ""
    print "* CAPACITANCES OF THE TRANSIENT"
    print "let pad_whole_rise = -charge_rise / " swing
    print "let pad_whole_fall = charge_fall / " swing
    print "let pad_band_rise = -band_charge_rise / " (BAND_HIGH - BAND_LOW) * swing
    print "let pad_band_fall = band_charge_fall / " (BAND_HIGH - BAND_LOW) * swing
    print "print pad_whole_rise"
    print "print pad_whole_fall"
    print "print pad_band_rise"
    print "print pad_band_fall"
    print ""
    print "* SMALL SIGNAL AT MID-SWING"
    if (on_resistance[hold] == "") fail("no hold switch model on PAD")
    print "alter v_pad_drive dc = " low + swing / 2
    print "alter @v_pad_drive[pulse] = [ " low + swing / 2 " " low + swing / 2 " 1e-9 1e-9 1e-9 1e-8 1e0 ]"
    print "alter @v_pad_drive[acmag] = 1"
    # In AC analysis ngspice 45 loads this switch open although the operating point has
    # it closed, so the hold switch is given its on resistance in both states.
    print "altermod " hold " roff = " on_resistance[hold]
    print "ac dec 1 1e6 1e7"
    print "let pad_small = -imag(i(v_pad_drive)) / (2 * pi * real(frequency))"
    print "let pad_small_1meg = pad_small[0]"
    print "let pad_small_10meg = pad_small[1]"
    print "print pad_small_1meg"
    print "print pad_small_10meg"
}

# CHECKS
function fail(message) {
    print "pad_capacitance.awk: " message > "/dev/stderr"
    failed = 1
    exit 1
}

END {
    if (failed) exit 1
    if (falls == 0) fail("not a PAD capacitance deck (no charge measure on v_pad_drive)")
    if (falls > 1) fail("the deck holds " falls " PAD points, the probe takes one")
    if (netlists != 1) fail("expected one netlist include outside libs.tech, found " netlists + 0)
    if (dut == "") fail("no XDUT line")
    check_ports(included)
}

# The pad subcircuit must list the ports in the order of the XDUT nodes (DM[2] as DM_2).
function check_ports(path,    line, status, found, ports, nodes, count, i, name) {
    while ((status = getline line < path) > 0) {
        if (found && line !~ /^\+/) break
        if (!found && tolower(line) ~ "^\\.subckt " CELL "( |$)") {
            found = 1
            sub(/^\.[a-zA-Z]+ +[^ ]+/, "", line)
        }
        if (found) {
            sub(/^\+/, "", line)
            ports = ports " " line
        }
    }
    if (status < 0) fail("cannot read the netlist " path)
    close(path)
    if (!found) fail("no subcircuit " CELL " in " path)
    count = split(ports, name, " ")
    split(dut, nodes, " ")
    if (count != length(nodes) - 2) fail(path ": " CELL " has " count " ports, XDUT " length(nodes) - 2 " nodes")
    for (i = 1; i <= count; i++) {
        gsub(/\[/, "_", name[i])
        gsub(/\]/, "", name[i])
        if (toupper(name[i]) != toupper(nodes[i + 1])) fail(path ": port " i " is " name[i] ", XDUT has " nodes[i + 1])
    }
}
