#------------------------------------------------------------------------------
# magic_drc.tcl  -  Magic's full DRC count on the core
#------------------------------------------------------------------------------
# Run by `make magic-drc` (mk/checks.mk), with Magic in batch:
#   magic -dnull -noconsole -rcfile <kit magicrc> layout/magic_drc.tcl
# Environment:  MAGIC_DRC_GDS (layout), MAGIC_DRC_TOP (cell), MAGIC_DRC_OUT (result file).
# The result file gets one line per rule found, then `errors = N`; make prints it.
# Any failure exits non-zero and leaves no count behind.

proc fail {msg} {
    puts stderr "magic_drc: $msg"
    exit 2
}

# ---- inputs ----
foreach v {MAGIC_DRC_GDS MAGIC_DRC_TOP MAGIC_DRC_OUT} {
    if {![info exists env($v)] || $env($v) eq ""} { fail "$v not set" }
}
set gds  $env(MAGIC_DRC_GDS)
set top  $env(MAGIC_DRC_TOP)
set out  $env(MAGIC_DRC_OUT)
if {![file readable $gds]} { fail "$gds not readable" }

# ---- read the layout ----
if {[catch {gds read $gds} msg]} { fail "gds read: $msg" }
# `load` of an unknown name makes an empty cell, which would count zero.
if {[cellname list exists $top] eq "0"} { fail "no cell $top in $gds" }
load $top
select top cell
# an empty cell's box is one internal unit
lassign [box values] x1 y1 x2 y2
if {$x2 - $x1 < 0.1 || $y2 - $y1 < 0.1} { fail "cell $top is empty" }

# Checked flat: Magic checks each subcell alone too, where a kit device
# without its row's tie or a via without its wire counts as an error.
set flat ${top}_drc_flat
if {[catch {flatten $flat} msg]} { fail "flatten: $msg" }
load $flat
select top cell

# ---- full rule set, checked to the end ----
drc style drc(full)
drc check
drc catchup

if {[catch {drc listall count total} n]} { fail "drc listall: $n" }
if {![string is integer -strict $n] || $n < 0} { fail "count unreadable: '$n'" }

# ---- rules found, with their error areas ----
# The areas need not add up to the count, which is Magic's own tile total.
set lines {}
if {[catch {drc listall why} why]} { fail "drc listall why: $why" }
foreach {rule boxes} $why {
    # no '=' in a rule line, so that only the count reads as a figure
    set rule [string map {">=" "at least" "<=" "at most" "=" ":"} $rule]
    lappend lines [format "rule  %5d areas  %s" [llength $boxes] $rule]
}
lappend lines "errors = $n"

if {[catch {
    set f [open $out w]
    puts $f [join $lines "\n"]
    close $f
} msg]} { fail "cannot write $out: $msg" }
quit -noprompt
