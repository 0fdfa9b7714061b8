# ------------------------------------------------------------------------------
# macro_wiring.tcl -- extracted capacitance of the top cell's straps
# ------------------------------------------------------------------------------
# A strap's share of a macro net is what the extracted top cell holds on that
# net less what the drawn leaves hold on their ports of it. In the extracted
# top cell VG and the pins VREF and FILTER keep their names, and every other
# macro net is named under XBODY.

source [file join [file dirname [info script]] .. tcl measure.tcl]

if {![info exists env(SIGNOFF_NETLIST)]} {
    puts stderr "macro_wiring.tcl: SIGNOFF_NETLIST is not set"
    exit 1
}
set text [measure::read_text $env(SIGNOFF_NETLIST) macro_wiring.tcl]

# leaf ports on each macro net
set joins {
    VG     {corvane_core VG corvane_ota OUT corvane_startup VG corvane_pd VG}
    TAPA   {corvane_core TAPA corvane_ota INN corvane_startup TAPA}
    TAPB   {corvane_core TAPB corvane_ota INP corvane_startup TAPB}
    S1     {corvane_ota S1 corvane_startup S1 corvane_pd S1}
    PB     {corvane_ota PB corvane_startup PB corvane_pd PB}
    NB     {corvane_ota NB corvane_startup NB corvane_pd NB}
    NS     {corvane_ota NS corvane_startup NS corvane_pd NS}
    PDH    {corvane_ota PDH corvane_pd PDH}
    SLH    {corvane_startup SLH corvane_pd SLH}
    SLB    {corvane_startup SLB corvane_pd SLB corvane_filter SLB}
    VRAW   {corvane_core VREF corvane_pd VRAW corvane_filter VRAW}
    VREF   {corvane_filter VREF}
    FILTER {corvane_filter FILTER}
}

# name in the extracted top cell
proc top_name {net} {
    set kept {VG vg VREF VREF FILTER FILTER}
    expr {[dict exists $kept $net] ? [dict get $kept $net] : "xbody_[string tolower $net]"}
}

set top [measure::net_capacitance $text corvane [lmap {net ports} $joins {top_name $net}]]

# each leaf's share of its ports
foreach {net ports} $joins {
    foreach {leaf port} $ports {
        dict lappend leaf_ports $leaf $port
    }
}
dict for {leaf ports} $leaf_ports {
    set share($leaf) [measure::net_capacitance $text $leaf $ports]
}

foreach {net ports} $joins {
    set total [dict get $top [top_name $net]]
    set leaves 0.0
    foreach {leaf port} $ports {
        set leaves [expr {$leaves + [dict get $share($leaf) $port]}]
    }
    set strap [expr {$total - $leaves}]
    if {$strap < 0} {
        puts stderr "macro_wiring.tcl: $net holds less in the top cell than in its leaves"
        exit 1
    }
    puts [format "strap_%s_ff = %.2f" [string tolower $net] [expr {$strap * 1e15}]]
    set all($net) $total
}

puts [format "tapa_pf = %.4f" [expr {$all(TAPA) * 1e12}]]
puts [format "tapb_pf = %.4f" [expr {$all(TAPB) * 1e12}]]
puts [format "tap_pf = %.4f" [expr {max($all(TAPA), $all(TAPB)) * 1e12}]]
