# Reads the kit's technology LEF and then one view LEF, and prints the macro that OpenROAD made
# of it, so that the calling script can tell a file that loaded from one that was discarded.
read_lef $::env(TECH_LEF)
read_lef $::env(VIEW_LEF)
set master [[ord::get_db] findMaster $::env(MACRO)]
if {$master eq "NULL" || $master eq ""} {
    puts "lef_openroad: no macro $::env(MACRO) after reading $::env(VIEW_LEF)"
    exit 1
}
puts "lef_openroad: macro [$master getName] size [$master getWidth] [$master getHeight] pins [llength [$master getMTerms]]"
