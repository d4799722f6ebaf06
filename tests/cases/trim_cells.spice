* the six leaves as a run's netlist would define them, for the trim deck's test
.subckt level_shifter vdd vss vddl a set clear y yb
.ends level_shifter
.subckt bias vdd vss vddl iref pd en nbias pbias pcas force
.ends bias
.subckt input_stage vdd vss in ins vref d nbias pbias pd en
.ends input_stage
.subckt follower_p vdd vss d n nbias pbias pd en
.ends follower_p
.subckt follower_n vdd vss n out nbias pbias pcas pd_in pd_out en_out
.ends follower_n
.subckt trim_dac vdd vss in s sb m3 m3b m2 m2b m1 m1b m0 m0b nbias pbias pd en
.ends trim_dac
