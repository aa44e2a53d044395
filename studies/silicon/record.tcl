# written by studies/silicon/run.tcl on 2026-12-24; the transients of tests/silicon.test, each with the MD5 of its deck
set silicon_record {
    fast {
        ngspice {
            2e6 {
                digest 6f951b651c01e54323ec3d1d519a4fec
                printed {in_sin_first        =  2.50000e-09 from=  2.00000e-07 to=  7.00000e-07
in_cos_first        =  1.75319e-18 from=  2.00000e-07 to=  7.00000e-07
out_sin_first       =  -1.84253e-09 from=  2.00000e-07 to=  7.00000e-07
out_cos_first       =  5.45788e-10 from=  2.00000e-07 to=  7.00000e-07
in_sin_second       =  2.50000e-09 from=  7.00000e-07 to=  1.20000e-06
in_cos_second       =  3.57182e-18 from=  7.00000e-07 to=  1.20000e-06
out_sin_second      =  -1.84286e-09 from=  7.00000e-07 to=  1.20000e-06
out_cos_second      =  5.46173e-10 from=  7.00000e-07 to=  1.20000e-06
gain_first = 7.686665e-01
gain_second = 7.688372e-01
gain = 7.687519e-01}
            }
            20e6 {
                digest 4c2da8cb5554cfa656bc5dbc3a7177d6
                printed {in_sin_first        =  5.00000e-10 from=  2.00000e-07 to=  3.00000e-07
in_cos_first        =  -9.09233e-17 from=  2.00000e-07 to=  3.00000e-07
out_sin_first       =  -3.20933e-11 from=  2.00000e-07 to=  3.00000e-07
out_cos_first       =  1.27168e-10 from=  2.00000e-07 to=  3.00000e-07
in_sin_second       =  5.00000e-10 from=  3.00000e-07 to=  4.00000e-07
in_cos_second       =  -8.91247e-17 from=  3.00000e-07 to=  4.00000e-07
out_sin_second      =  -3.22052e-11 from=  3.00000e-07 to=  4.00000e-07
out_cos_second      =  1.27116e-10 from=  3.00000e-07 to=  4.00000e-07
gain_first = 2.623105e-01
gain_second = 2.622647e-01
gain = 2.622875e-01}
            }
        }
        silicon {
            2e6 {
                digest 01daac29a74cb689d0907abd8e3c654d
                printed {in_sin_first        =  2.50000e-09 from=  2.00000e-07 to=  7.00000e-07
in_cos_first        =  2.21042e-18 from=  2.00000e-07 to=  7.00000e-07
out_sin_first       =  -1.87205e-09 from=  2.00000e-07 to=  7.00000e-07
out_cos_first       =  4.95790e-10 from=  2.00000e-07 to=  7.00000e-07
in_sin_second       =  2.50000e-09 from=  7.00000e-07 to=  1.20000e-06
in_cos_second       =  9.60331e-19 from=  7.00000e-07 to=  1.20000e-06
out_sin_second      =  -1.87204e-09 from=  7.00000e-07 to=  1.20000e-06
out_cos_second      =  4.95944e-10 from=  7.00000e-07 to=  1.20000e-06
gain_first = 7.746354e-01
gain_second = 7.746461e-01
gain = 7.746408e-01}
            }
            20e6 {
                digest f6eeed9cf3f0122194266839de5eab54
                printed {in_sin_first        =  5.00000e-10 from=  2.00000e-07 to=  3.00000e-07
in_cos_first        =  5.18888e-17 from=  2.00000e-07 to=  3.00000e-07
out_sin_first       =  -4.26399e-11 from=  2.00000e-07 to=  3.00000e-07
out_cos_first       =  1.38065e-10 from=  2.00000e-07 to=  3.00000e-07
in_sin_second       =  5.00000e-10 from=  3.00000e-07 to=  4.00000e-07
in_cos_second       =  -5.37998e-17 from=  3.00000e-07 to=  4.00000e-07
out_sin_second      =  -4.26832e-11 from=  3.00000e-07 to=  4.00000e-07
out_cos_second      =  1.38050e-10 from=  3.00000e-07 to=  4.00000e-07
gain_first = 2.889986e-01
gain_second = 2.889950e-01
gain = 2.889968e-01}
            }
        }
    }
    cold_high_rc {
        ngspice {
            2e6 {
                digest e709043e31d1e057e73e32dd3b1e39f2
                printed {in_sin_first        =  2.50000e-09 from=  2.00000e-07 to=  7.00000e-07
in_cos_first        =  1.65250e-19 from=  2.00000e-07 to=  7.00000e-07
out_sin_first       =  -1.96484e-09 from=  2.00000e-07 to=  7.00000e-07
out_cos_first       =  2.77100e-10 from=  2.00000e-07 to=  7.00000e-07
in_sin_second       =  2.50000e-09 from=  7.00000e-07 to=  1.20000e-06
in_cos_second       =  1.64404e-18 from=  7.00000e-07 to=  1.20000e-06
out_sin_second      =  -1.96472e-09 from=  7.00000e-07 to=  1.20000e-06
out_cos_second      =  2.77046e-10 from=  7.00000e-07 to=  1.20000e-06
gain_first = 7.937141e-01
gain_second = 7.936632e-01
gain = 7.936887e-01}
            }
            20e6 {
                digest fe4e9b9ee7b96589b96831197eb3e376
                printed {in_sin_first        =  5.00000e-10 from=  2.00000e-07 to=  3.00000e-07
in_cos_first        =  -5.38568e-17 from=  2.00000e-07 to=  3.00000e-07
out_sin_first       =  -1.20501e-10 from=  2.00000e-07 to=  3.00000e-07
out_cos_first       =  2.11162e-10 from=  2.00000e-07 to=  3.00000e-07
in_sin_second       =  5.00000e-10 from=  3.00000e-07 to=  4.00000e-07
in_cos_second       =  -2.92665e-17 from=  3.00000e-07 to=  4.00000e-07
out_sin_second      =  -1.20497e-10 from=  3.00000e-07 to=  4.00000e-07
out_cos_second      =  2.11144e-10 from=  3.00000e-07 to=  4.00000e-07
gain_first = 4.862502e-01
gain_second = 4.862153e-01
gain = 4.862327e-01}
            }
        }
        silicon {
            2e6 {
                digest cd106abe6ae33ac01f6e8209600fa4d3
                printed {in_sin_first        =  2.50000e-09 from=  2.00000e-07 to=  7.00000e-07
in_cos_first        =  3.13056e-18 from=  2.00000e-07 to=  7.00000e-07
out_sin_first       =  -1.95508e-09 from=  2.00000e-07 to=  7.00000e-07
out_cos_first       =  3.13399e-10 from=  2.00000e-07 to=  7.00000e-07
in_sin_second       =  2.50000e-09 from=  7.00000e-07 to=  1.20000e-06
in_cos_second       =  1.64811e-18 from=  7.00000e-07 to=  1.20000e-06
out_sin_second      =  -1.95511e-09 from=  7.00000e-07 to=  1.20000e-06
out_cos_second      =  3.13369e-10 from=  7.00000e-07 to=  1.20000e-06
gain_first = 7.920142e-01
gain_second = 7.920254e-01
gain = 7.920198e-01}
            }
            20e6 {
                digest 8038277ea1087cc188e5a1d64b102707
                printed {in_sin_first        =  5.00000e-10 from=  2.00000e-07 to=  3.00000e-07
in_cos_first        =  1.44143e-17 from=  2.00000e-07 to=  3.00000e-07
out_sin_first       =  -9.20689e-11 from=  2.00000e-07 to=  3.00000e-07
out_cos_first       =  2.03535e-10 from=  2.00000e-07 to=  3.00000e-07
in_sin_second       =  5.00000e-10 from=  3.00000e-07 to=  4.00000e-07
in_cos_second       =  1.16222e-17 from=  3.00000e-07 to=  4.00000e-07
out_sin_second      =  -9.20758e-11 from=  3.00000e-07 to=  4.00000e-07
out_cos_second      =  2.03528e-10 from=  3.00000e-07 to=  4.00000e-07
gain_first = 4.467808e-01
gain_second = 4.467726e-01
gain = 4.467767e-01}
            }
        }
    }
}
