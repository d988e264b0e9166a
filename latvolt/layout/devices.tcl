# Device cells for the pump layouts

namespace eval latvolt {}

# Write the edit cell as GDS and report its bounding box
proc latvolt::finish {name outdir} {
    select top cell
    set values [box values]
    puts "latvolt-device $name [join $values { }]"
    gds write [file join $outdir $name.gds]
}

# Transistor from the kit generator, with or without its p-tap guard ring
proc latvolt::fet {name outdir device w l nf guard topc botc} {
    load $name -silent
    box 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${device}_defaults] \
        [list w $w l $l nf $nf guard $guard topc $topc botc $botc]]
    sky130::sky130_fd_pr__${device}_draw $params
    latvolt::finish $name $outdir
}

# One MIM unit from the kit generator
proc latvolt::mim {name outdir w l} {
    load $name -silent
    box 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l nx 1 ny 1]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    latvolt::finish $name $outdir
}

# Deep n-well with its n-well ring and N+ tap, centred on the origin
proc latvolt::dnw {name outdir width height} {
    load $name -silent
    box [expr {-$width / 2.0}]um [expr {-$height / 2.0}]um \
        [expr {$width / 2.0}]um [expr {$height / 2.0}]um
    sky130::deep_nwell_draw
    latvolt::finish $name $outdir
}

# P+ substrate ring on a centre line box, centred on the origin
proc latvolt::subring {name outdir width height} {
    load $name -silent
    box [expr {-$width / 2.0}]um [expr {-$height / 2.0}]um \
        [expr {$width / 2.0}]um [expr {$height / 2.0}]um
    sky130::subconn_guard_draw
    latvolt::finish $name $outdir
}
