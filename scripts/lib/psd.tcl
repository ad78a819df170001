# scripts/lib/psd.tcl — one-sided power spectral density of a uniformly sampled record (periodogram,
# rectangular window, mean removed), for the trnoise check of scripts/run_noise_bench.tcl.
# Usage: source this;
#   psd::fft RE IM            in-place radix-2 FFT of two list variables (length a power of 2)
#   psd::periodogram X DT     -> {df S} with S(k) = 2 |X_k|^2 DT / N (k = 0 .. N/2; bins 0 and N/2
#                                are not doubled), in unit(X)^2/Hz; X is a list, N a power of 2
#   psd::band_mean DF S FA FB -> mean of S over the bins with FA <= k*DF <= FB, and their count
#   psd::variance X           -> mean square of X about its mean (Parseval: sum(S)*DF equals it)
# Statistics: a band of B Hz over a record of T s averages about B*T independent bins, so the
# band mean has a relative standard deviation of 1/sqrt(B*T) (white noise).
namespace eval psd {}

proc psd::fft {reName imName} {
    upvar 1 $reName re $imName im
    set n [llength $re]
    if {$n < 2 || ($n & ($n-1)) != 0} { error "psd::fft: length $n is not a power of 2" }
    set j 0
    for {set i 0} {$i < $n-1} {incr i} {
        if {$i < $j} {
            set t [lindex $re $i]; lset re $i [lindex $re $j]; lset re $j $t
            set t [lindex $im $i]; lset im $i [lindex $im $j]; lset im $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} { set j [expr {$j - $k}]; set k [expr {$k >> 1}] }
        set j [expr {$j + $k}]
    }
    set pi [expr {acos(-1)}]
    for {set len 2} {$len <= $n} {set len [expr {$len*2}]} {
        set half [expr {$len/2}]
        set ang [expr {-2.0*$pi/$len}]
        for {set m 0} {$m < $half} {incr m} {
            set wr [expr {cos($ang*$m)}]; set wi [expr {sin($ang*$m)}]
            for {set s $m} {$s < $n} {incr s $len} {
                set t2 [expr {$s + $half}]
                set xr [lindex $re $t2]; set xi [lindex $im $t2]
                set tr [expr {$wr*$xr - $wi*$xi}]; set ti [expr {$wr*$xi + $wi*$xr}]
                set ur [lindex $re $s]; set ui [lindex $im $s]
                lset re $s [expr {$ur + $tr}]; lset im $s [expr {$ui + $ti}]
                lset re $t2 [expr {$ur - $tr}]; lset im $t2 [expr {$ui - $ti}]
            }
        }
    }
}

proc psd::variance {x} {
    set n [llength $x]
    set m 0.0; foreach v $x { set m [expr {$m + $v}] }; set m [expr {$m/$n}]
    set s 0.0; foreach v $x { set s [expr {$s + ($v-$m)*($v-$m)}] }
    expr {$s/$n}
}

proc psd::periodogram {x dt} {
    set n [llength $x]
    set m 0.0; foreach v $x { set m [expr {$m + $v}] }; set m [expr {$m/$n}]
    set re {}; set im {}
    foreach v $x { lappend re [expr {$v - $m}]; lappend im 0.0 }
    psd::fft re im
    set S {}
    set h [expr {$n/2}]
    for {set k 0} {$k <= $h} {incr k} {
        set p [expr {([lindex $re $k]**2 + [lindex $im $k]**2) * $dt / $n}]
        if {$k != 0 && $k != $h} { set p [expr {2.0*$p}] }
        lappend S $p
    }
    list [expr {1.0/($n*$dt)}] $S
}

proc psd::band_mean {df S fa fb} {
    set sum 0.0; set cnt 0
    set k0 [expr {int(ceil($fa/$df))}]; set k1 [expr {int(floor($fb/$df))}]
    if {$k1 >= [llength $S]} { set k1 [expr {[llength $S]-1}] }
    for {set k $k0} {$k <= $k1} {incr k} { set sum [expr {$sum + [lindex $S $k]}]; incr cnt }
    if {!$cnt} { error "psd::band_mean: no bin in $fa..$fb Hz (df $df Hz)" }
    list [expr {$sum/$cnt}] $cnt
}
