* ==============================================================================
*  corners.lib  ·  Model section, temperature and supply per corner
* ==============================================================================

.lib tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp  25
.param supply = 1.80
.endl tt

.lib ss
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp  100
.param supply = 1.60
.endl ss

.lib ff
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp  125
.param supply = 1.95
.endl ff
