# xschem set-up of the channel's views: the kit's own set-up, this folder, and the project's built netlists

# start from the kit's set-up, which finds its models through PDK_ROOT
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# find the symbols of this folder and the netlists that make writes
set RUFMATCH_VIEWS [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$RUFMATCH_VIEWS
set RUFMATCH_NETLISTS [file normalize $RUFMATCH_VIEWS/../../build/netlists]
