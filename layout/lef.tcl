# Abstract of the assembled macro, written by Magic from its GDS into the current folder
gds read ../gds/preamp.gds
load preamp
select top cell
port makeall

# directions and uses, which port makeall leaves out
foreach pin {inp ref trim0 trim1 trim2 trim3 trim4 gain20} {
    port $pin class input
    port $pin use signal
}
port out class output
port out use signal
port vdd class inout
port vdd use power
port vss class inout
port vss use ground

# -hide blocks each routing layer over the macro with the pins cut out, so the chip's
# router keeps clear of the pair, the load nodes and the Miller plate
lef write preamp.lef -hide
quit -noprompt
