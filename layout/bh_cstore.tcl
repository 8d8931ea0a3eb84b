# STORAGE CAPACITOR
# Four 70 um plates in a 2 x 2 array with their plates joined, as in the schematic's m=4.
drc off
load bh_cstore -silent
box 0 0 0 0
set parameters [sg13g2::cap_cmim_defaults]
dict set parameters w 70
dict set parameters l 70
dict set parameters wmax 70
dict set parameters lmax 70
dict set parameters nx 2
dict set parameters ny 2
magic::gencell sg13g2::cap_cmim xc1 {*}$parameters

# PLATES
# The generator joins only some plates of the array, so both plate layers are filled across it.
box -71.0um -71.3um 70.4um 70.7um
paint metal5
box -70.43um -70.43um 69.83um 69.83um
paint metal6

# PORTS
# The top plate is TopMetal1 (metal6), the bottom plate Metal5.
box -36.4um -36.4um -35.4um -35.4um
paint metal6
label vrect c metal6
port make 1
box -1.3um -36.4um -0.3um -35.4um
paint metal5
label gnd c metal5
port make 2

# OUTPUT
select top cell
gds write $env(LAYOUT_OUT)/bh_cstore.gds
quit -noprompt
