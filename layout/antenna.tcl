# Antenna check of one drawn cell, by Magic's extraction and antennacheck
# Run by make in batch Magic from the cell's own folder under build/antenna, with the
# environment variables GDS (the file) and CELL (its top cell). It writes antenna.txt
# with the count of violations, or nothing when the check did not finish, and make fails
# the build on a count above 0 or on a missing count.
gds read $env(GDS)
load $env(CELL)
select top cell
extract do local
extract no all
extract all
feedback clear
# debug prints each violation: its gate, its ratio and the plane
antennacheck debug
antennacheck
set count [feedback count]
set out [open antenna.txt w]
puts $out "$env(CELL) $count"
close $out
quit -noprompt
