set end 1
source layout/retina_pixel.tcl
