# ==============================================================================
# test_tech.tcl : site and track reader on the kit's technology LEF
# ==============================================================================

source [file join $root lib tech.tcl]

set cases [file join $root tests cases]

testlib::test "tech reads the unithd site from the kit" {
    set tech [tech::read_lef]
    testlib::expect_near "site width"  [dict get $tech site width]  0.46 1e-9
    testlib::expect_near "site height" [dict get $tech site height] 2.72 1e-9
}

testlib::test "tech reads direction, pitch, offset and width of each layer" {
    set tech [tech::read_lef]
    set want {
        li1  {vertical   0.46 0.23 0.17}
        met1 {horizontal 0.34 0.17 0.14}
        met2 {vertical   0.46 0.23 0.14}
        met3 {horizontal 0.68 0.34 0.30}
        met4 {vertical   0.92 0.46 0.30}
        met5 {horizontal 3.40 1.70 1.60}
    }
    dict for {layer values} $want {
        lassign $values direction pitch offset width
        set entry [dict get $tech layers $layer]
        testlib::expect "$layer direction" [dict get $entry direction] $direction
        testlib::expect_near "$layer pitch"  [dict get $entry pitch]  $pitch  1e-9
        testlib::expect_near "$layer offset" [dict get $entry offset] $offset 1e-9
        testlib::expect_near "$layer width"  [dict get $entry width]  $width  1e-9
    }
    # li1 gives two pitches; the vertical layer takes the x one
    testlib::expect_near "li1 pitch y" [dict get $tech layers li1 pitch_y] 0.34 1e-9
}

testlib::test "tech track helpers sit on and just off a track" {
    set tech [tech::read_lef]
    testlib::expect_near "met1 track 3" [tech::track $tech met1 3] 1.19 1e-9
    testlib::expect "on track"          [tech::on_track $tech met1 1.19] 1
    testlib::expect "0.5 nm off"        [tech::on_track $tech met1 1.1905] 1
    testlib::expect "2 nm off"          [tech::on_track $tech met1 1.192] 0
    testlib::expect "5 nm off"          [tech::on_track $tech met2 0.235] 0
    testlib::expect "track above"       [tech::track_above $tech met1 1.18] 3
    testlib::expect "track at"          [tech::track_above $tech met1 1.19] 3
    testlib::expect "track just past"   [tech::track_above $tech met1 1.20] 4
}

testlib::test "tech refuses a missing file" {
    testlib::expect_error "missing" {cannot read} {
        tech::read_lef [file join $cases no_such_file.tlef]
    }
}

testlib::test "tech refuses a garbled pitch" {
    testlib::expect_error "garbled" {met1 pitch is not a positive number} {
        tech::read_lef [file join $cases tlef_garbled_pitch.tlef]
    }
}

testlib::test "tech refuses a file without the site" {
    testlib::expect_error "no site" {no site unithd} {
        tech::read_lef [file join $cases tlef_no_site.tlef]
    }
}

testlib::test "tech refuses a file cut inside a block" {
    testlib::expect_error "cut" {has no END} {
        tech::read_lef [file join $cases tlef_cut_short.tlef]
    }
}

testlib::test "tech refuses a file without met5" {
    testlib::expect_error "no met5" {no routing layer met5} {
        tech::read_lef [file join $cases tlef_no_met5.tlef]
    }
}
