# ---------------------------------------------------------------------------
# spread.test    replica spread statistics and its decks
# ---------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/spread_parts.tcl

set header {* ss_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerMOShv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.option seed=1 method=gear reltol=1e-3
.temp -40}

test mismatch_sections {both MOS sections take their mismatch form and the seed is replaced} -body {
    set text [mismatch_header $header 17]
    list [regexp -all {mos_ss_mismatch} $text] [regexp {res_wcs_mismatch} $text] \
        [regexp -line -inline {^\.option.*$} $text]
} -result {2 0 {{.option seed=17 method=gear reltol=1e-3}}}

test mismatch_seed_added {a header with no seed gets one} -body {
    set plain [regsub -line {^\.option.*$} $header ".option method=gear"]
    lindex [split [mismatch_header $plain 4] \n] end
} -result {.option seed=4}

test mismatch_missing_section {a header without the thick-oxide section fails} -body {
    mismatch_header [regsub -line {^.*cornerMOShv.*$} $header ""] 1
} -returnCodes error -result {header has 1 MOS library sections, expected 2}

test spread_known {mean, sample sigma and mean less 3 sigma} -body {
    lmap value [spread {1 2 3 4 5}] { format %.4f $value }
} -result {3.0000 1.5811 -1.7434}

test spread_either_order {the order of the samples does not matter} -body {
    lmap order {{0.60 0.64 0.62} {0.64 0.62 0.60}} { format %.4f [lindex [spread $order] 2] }
} -result {0.5600 0.5600}

test spread_one_sample {one sample has no spread} -body {
    spread {0.6}
} -returnCodes error -result {spread needs at least two samples, got 1}

test spread_garbled {a sample that is no number fails} -body {
    spread {0.6 nan? 0.7}
} -returnCodes error -result {sample is not a number: nan?}

test column_edges {RWL rises delay_ns and the SAE pin pin_ns later in each cycle} -body {
    set deck [column_reads 1.5 0.8 1.1 0.1]
    list [regexp {vrwl0 \S+ 0 pwl\(0 \{vdd\} 21.5n \{vdd\} 21.6n 0 } $deck] \
        [regexp {vrwl3 \S+ 0 pwl\(0 \{vdd\} 81.5n } $deck] \
        [regexp {vsae \S+ 0 pwl\(0 \{vdd\} 22.3n \{vdd\} 22.4n 0 30n 0 30.1n \{vdd\} 42.3n } $deck]
} -result {1 1 1}

test column_neighbours {the other columns read ones in the first two reads and zeros in the last two} -body {
    set deck [column_reads 1.5 0.8 1.1 0.1]
    list [regexp {vrwla \S+ 0 pwl\(0 \{vdd\} 21.5n \{vdd\} 21.6n 0 31.5n 0 31.6n \{vdd\} 41.5n } $deck] \
        [regexp {vrwlb \S+ 0 pwl\(0 \{vdd\} 61.5n } $deck] \
        [regexp {\.ic v\(lsna15\)=1.1 v\(lsnb15\)=0.1\n} $deck] \
        [regexp -all {andret_sense_amp\n} $deck] [regexp {xsense sae hi lo lo saeg } $deck]
} -result {1 1 1 15 1}

test column_levels {even rows start at the one's level and odd rows at the zero's} -body {
    set deck [column_reads 1.5 0.8 1.1 0.1]
    list [regexp {\.ic v\(xdut.sn0\)=1.1\n} $deck] [regexp {\.ic v\(xdut.sn1\)=0.1\n} $deck] \
        [regexp {\.ic v\(xdut.sn15\)=0.1\n} $deck]
} -result {1 1 1}

test column_late_pin {an SAE pin before RWL fails} -body {
    column_reads 1.5 -0.1 1.1 0.1
} -returnCodes error -result {SAE pin at -0.1 ns is not after RWL}

test windows_known {the earliest window is returned} -body {
    windows_at_edge {0.352 0.347 0.350 0.349} 0.361
} -result 0.347

test windows_either_order {the order of the windows does not matter} -body {
    list [windows_at_edge {0.345 0.355} 0.361] [windows_at_edge {0.355 0.345} 0.361]
} -result {0.345 0.345}

test windows_late {a window after the edge fails} -body {
    windows_at_edge {0.350 0.362} 0.361
} -returnCodes error -result {column windows 0.350 to 0.362 ns miss the early edge of 0.361 ns}

test windows_early {a window more than 20 ps before the edge fails} -body {
    windows_at_edge {0.338 0.350} 0.361
} -returnCodes error -result {column windows 0.338 to 0.350 ns miss the early edge of 0.361 ns}

test windows_garbled {a window that is no number fails} -body {
    windows_at_edge {0.350 nan} 0.361
} -returnCodes error -result {window is not a number: nan}

test windows_none {no windows fail} -body {
    windows_at_edge {} 0.361
} -returnCodes error -result {no column windows}

cleanupTests
