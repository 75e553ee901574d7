* ==============================================================================
* odiode.spice   Active full-wave rectifier, top level
* ==============================================================================

.subckt odiode inp inn out vss
xconv   inp inn anode vss          converter
xswitch anode gate out vss         pass_switch
xcmp    anode out vbn cmp vss      comparator
xdrv    cmp vbp gate out vss       gate_driver
xbias   vbn vbp out vss            bias
.ends odiode
