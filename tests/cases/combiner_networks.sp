* TEST NETWORKS
* Stand-ins for the combiner, each a star of five arms from its ports to one hub.

* P0's arm the lossiest, with a series cap that makes it worst at 22 GHz
.subckt star_p0 COM P0 P1 P2 P3 VSS
R0 COM hub 20
R1 P0 arm0 60
C1 arm0 hub 0.5p
R2 P1 hub 30
R3 P2 hub 30
R4 P3 hub 30
.ends star_p0

* P3's arm the lossiest, with a series coil that makes it worst at 26 GHz
.subckt star_p3 COM P0 P1 P2 P3 VSS
R0 COM hub 20
R1 P0 hub 30
R2 P1 hub 30
R3 P2 hub 30
R4 P3 arm3 60
L4 arm3 hub 0.3n
.ends star_p3

* Equal 40 ohm output arms behind matched lines of 175, 185, 180 and 180
* degrees at 24 GHz on P0 to P3, so the phases straddle 180 degrees, and a
* 100 ohm arm at COM, which makes COM the worst match
.subckt star_lines COM P0 P1 P2 P3 VSS
R0 COM hub 100
T1 P0 VSS arm0 VSS z0=50 td={175/360/24e9}
R1 arm0 hub 40
T2 P1 VSS arm1 VSS z0=50 td={185/360/24e9}
R2 arm1 hub 40
T3 P2 VSS arm2 VSS z0=50 td={180/360/24e9}
R3 arm2 hub 40
T4 P3 VSS arm3 VSS z0=50 td={180/360/24e9}
R4 arm3 hub 40
.ends star_lines
