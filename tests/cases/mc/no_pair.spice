* a deck that prints no pixel currents, as a failed fpn run would
V1 a 0 1
R1 a 0 1k
.control
op
echo ia_ua = 1.0
.endc
.end
