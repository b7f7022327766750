# MIM units extracted alone

# place one unit of each size in a cell of its own and extract it flat
foreach side {11.03 22.21 22.2} {
    set name unit_[string map {. _} $side]
    load $name
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 ${name}_device w $side l $side nx 1 ny 1
    select top cell
    flatten ${name}_flat
    load ${name}_flat
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o ${name}.spice
}
quit -noprompt
