* Whole circuit: the analog top at transistor level, the logic through d_cosim
.include ../ip/adc_top.spice
.include logic.inc

* BENCH REFERENCE
* 5 uA sink with 100 Mohm output resistance
IREFB iref 0 5u
RIREFB iref 0 100meg

* INPUT THROUGH 100 OHM
RVIN vin_src vin 100

Xtop vin iref in_on ref_on sel rst1 rst2 rst_cmp en_ref en_cmp byp pd cmp vdda 0 adc_top
