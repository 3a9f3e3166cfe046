# Abstract of the assembled macro, written by Magic from its GDS into the current folder
gds read ../gds/preamp.gds
load preamp
select top cell
port makeall
lef write preamp.lef -pinonly
quit -noprompt
