* lm_casc_test: one sg13_hv NMOS with its body on the source, in an isolation box

* The box's NWell ring and nBuLay are tied to d in the layout. Magic extracts
* no well diode, so the box adds no device here, and sub only taps the substrate.
.subckt lm_casc_test d g s sub
XM1 d g s s sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u
.ends lm_casc_test
