# Hand-written: OpenROAD's check_antennas on the routed test block (design review P-11). It reads
# the antenna rules of the kit's tech LEF and the ANTENNAGATEAREA / ANTENNADIFFAREA of our cell
# LEF from the database, and needs no diode cell. `zedrail antennas` reads this run's log and
# fails `make block` on any violation.
read_db $::env(BLOCK_ODB)
check_antennas -verbose -report_file $::env(ANTENNA_REPORT)
