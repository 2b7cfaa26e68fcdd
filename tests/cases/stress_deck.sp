* Stress test deck
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include stress_cells.spice
xa in_a out_a g_a avdd 0 stage
xb in_b out_b g_b avdd 0 pair
ca out_a 0 1p
.control
echo xc ignored inside control
.endc
.end
