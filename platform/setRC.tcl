# Layer and via RC for placement and routing estimates: the kit platform's one set, read in place.
source $::env(PLAXEL_KIT_PLATFORM)/setRC.tcl
