# One corner at a time, as sign-off reads it
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC_FILE)
# A load set after the SPEF is timed wrongly until the SPEF is read again.
read_spef $::env(RESULTS)/6_final.spef

puts "setup [format %.4f [worst_slack -max]]"
puts "hold [format %.4f [worst_slack -min]]"
