# Leaf schematic writer
# Each device is placed at its grid point, and each of its pins gets a short wire and a net label.

namespace eval schgen {
    variable symbols {
        hvn sg13g2_pr/sg13_hv_nmos.sym hvp sg13g2_pr/sg13_hv_pmos.sym
        lvn sg13g2_pr/sg13_lv_nmos.sym lvp sg13g2_pr/sg13_lv_pmos.sym
        rhigh sg13g2_pr/rhigh.sym rppd sg13g2_pr/rppd.sym
        cmim sg13g2_pr/cap_cmim.sym capa capa.sym tgate tgate.sym rswitch rswitch.sym
    }
    variable models {hvn sg13_hv_nmos hvp sg13_hv_pmos lvn sg13_lv_nmos lvp sg13_lv_pmos}

    # Pin offsets and the side that each stub leaves from
    variable pins {
        n {D {20 -30 u} G {-20 0 l} S {20 30 d} B {20 0 r}}
        p {S {20 -30 u} G {-20 0 l} D {20 30 d} B {20 0 r}}
        r {P {0 -30 u} M {0 30 d}}
        c {c0 {0 -30 u} c1 {0 30 d}}
        k {p {0 -30 u} m {0 30 d}}
        t {a {-60 0 l} b {60 0 r} en {-20 -60 u} enb {20 -60 u} vdd {0 60 d} vss {20 60 d}}
        w {vdd {0 -80 u} vss {0 80 d} on {-60 -40 l} onb {-60 0 l} ns {60 -40 r} ps {60 0 r} y {60 40 r}}
    }
    variable family {hvn n lvn n hvp p lvp p rhigh r rppd r cmim c capa k tgate t rswitch w}

    # Label rotation and flip for a stub leaving left, right, up or down
    variable labels {l {0 0} r {0 1} u {1 0} d {3 0}}
}

# Write PATH from a title, a pin list of {net kind} and a device list
# A device is {kind name x y params nets ?note?}, where params and nets are dicts.
proc schgen::write {path title pinlist devices {notes {}} {generator {}}} {
    variable symbols
    variable models
    variable pins
    variable family
    variable labels
    set stub 20
    set out [list {v {xschem version=3.4.5 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}]

    # Name the generator in the first lines, above the title
    set top 0
    foreach device $devices {
        set top [expr {min($top, [lindex $device 3])}]
    }
    set top [expr {$top - 200}]
    lappend out "T {Drawn by xschem/gen/$generator from its device table. Edit the table and rerun it.} -400 [expr {$top - 60}] 0 0 0.2 0.2 {}"
    lappend out "T {$title} -400 $top 0 0 0.6 0.6 {}"

    # Place the ports
    set index 0
    foreach pin $pinlist {
        lassign $pin net kind
        incr index
        lappend out "C {$kind.sym} -300 [expr {$top + 60 + 30 * $index}] 0 0 {name=p$index lab=$net}"
    }

    # Place the devices with a labelled stub on every pin
    set count 0
    foreach device $devices {
        lassign $device kind name x y params nets note
        set fam [dict get $family $kind]
        switch -- $fam {
            n - p {
                set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
                set attr "name=$name l=[dict get $params l] w=[dict get $params w] ng=$ng m=1 model=[dict get $models $kind] spiceprefix=X"
            }
            r {
                set b [expr {[dict exists $params b] ? [dict get $params b] : 0}]
                set attr "name=$name w=[dict get $params w] l=[dict get $params l] model=$kind body=vss spiceprefix=X b=$b m=1"
            }
            c {
                set attr "name=$name model=cap_cmim w=[dict get $params w] l=[dict get $params l] m=1 spiceprefix=X"
            }
            k {
                set attr "name=$name m=1 value=[dict get $params value] lvs_ignore=open"
                if {$note eq {}} {set note "wire load"}
            }
            default {
                set attr "name=$name"
            }
        }
        lappend out "C {[dict get $symbols $kind]} $x $y 0 0 {$attr}"
        dict for {pin place} [dict get $pins $fam] {
            lassign $place dx dy side
            set net [dict get $nets $pin]
            set px [expr {$x + $dx}]
            set py [expr {$y + $dy}]
            switch -- $side {
                l {set ex [expr {$px - $stub}]; set ey $py}
                r {set ex [expr {$px + $stub}]; set ey $py}
                u {set ex $px; set ey [expr {$py - $stub}]}
                d {set ex $px; set ey [expr {$py + $stub}]}
            }
            lappend out "N $px $py $ex $ey {lab=$net}"
            lassign [dict get $labels $side] rotation flip
            incr count
            lappend out "C {lab_pin.sym} $ex $ey $rotation $flip {name=l$count sig_type=std_logic lab=$net}"
        }
        if {$note ne {}} {
            lappend out "T {$note} [expr {$x + 45}] [expr {$y + 45}] 0 0 0.2 0.2 {}"
        }
    }

    # Add the notes
    foreach item $notes {
        lassign $item text x y
        lappend out "T {$text} $x $y 0 0 0.3 0.3 {}"
    }

    set channel [open $path w]
    puts $channel [join $out \n]
    close $channel
    puts "schgen: wrote $path, [llength $devices] devices"
}
