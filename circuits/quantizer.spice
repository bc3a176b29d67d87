* ============================================================================
* quantizer.spice         Three-level quantizer, two latched comparators
* ============================================================================

.include comparator.spice

* Thresholds sit at +-0.2 V on op - on, that is +-FS/2 on v.
.subckt quantizer op on vthh vthl strobe yp ypb yn ynb vbn vdd vss
Xhigh op on vthh vthl strobe yp  ypb vbn vdd vss comparator
Xlow  op on vthl vthh strobe ynb yn  vbn vdd vss comparator

Cwyp  yp  vss 4f $ latch output to the DAC decoder and the pin
Cwyn  yn  vss 4f $ latch output to the DAC decoder and the pin
Cwypb ypb vss 2f $ latch output to the DAC decoder
Cwynb ynb vss 2f $ latch output to the DAC decoder
.ends quantizer
