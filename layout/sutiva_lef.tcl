# sutiva abstract from the macro's GDS
crashbackups stop
drc off
gds readonly true
gds read ../gds/sutiva.gds
load sutiva
select top cell

# pin use and direction
foreach pin {vdd vddl} { port $pin use power; port $pin class inout }
port vss use ground
port vss class inout
foreach pin {in ins vref iref vload} { port $pin use analog; port $pin class input }
port in class inout
port out use analog
port out class output
foreach pin {pd_bias pd_in pd_out trim4 trim3 trim2 trim1 trim0 alc_en sample} { port $pin use signal; port $pin class input }

lef write sutiva.lef -hide
quit -noprompt
