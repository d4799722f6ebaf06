* Ambient loop started from its tracking level

* The whole-chip operating point with the loop tracking fails, because the
* loop's DC gain is that of an integrator. The held gate is therefore forced
* to hold_at through a switch that is closed at the operating point and open
* from 1 ns, so a transient starts from that level with the loop free. With
* the switch closed, a DC sweep of vhold_level finds the tracking level where
* the current in vhold_meter (the OTA's output current) is zero. The meter
* sits at the held gate, so it leaves out the node shunts of the forcing side.
.param hold_at=2.5
vhold_level hold_level 0 dc {hold_at} ac 0
vhold_release hold_release 0 pwl(0 1 1n 0)
shold_level hold_level hold_meter hold_release 0 hold_start
vhold_meter hold_meter xdut.hold 0
.model hold_start sw vt=0.5 vh=0 ron=1 roff=1e15
