# Rail resistance extraction

# Magic carries on after most errors, so every failure exits with status 1
proc fail {message} {
    puts stderr "rails_extract: $message"
    exit 1
}

crashbackups stop
foreach name {RAILS_GDS RAILS_CELL RAILS_NET} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set gds $env(RAILS_GDS)
set cell $env(RAILS_CELL)
set net $env(RAILS_NET)
set flat ${cell}_flat

# read the block
if {![file readable $gds]} { fail "cannot read $gds" }
if {[catch {gds read $gds} message]} { fail "gds read $gds: $message" }
if {[cellname list exists $cell] == 0} { fail "$gds has no cell $cell" }

# flatten it, so that every device sits on the same net
load $cell
flatten $flat
load $flat
select top cell

# extract the net's resistance
extract do local
if {[catch {extract all} message]} { fail "extract: $message" }
extresist include $net
extresist simplify off
if {[catch {extresist all} message]} { fail "extresist: $message" }

# write the devices onto the split net
ext2spice lvs
ext2spice extresist on
if {[catch {ext2spice -o $flat.spice} message]} { fail "ext2spice: $message" }

# record the size of a layout unit in um
set units [open $flat.units w]
puts $units [cif scale out]
close $units
exit 0
