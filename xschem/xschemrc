# ---------------------------------------------------------------------------
# xschemrc  The kit's settings, and this folder for the DAC array symbol
# ---------------------------------------------------------------------------
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
