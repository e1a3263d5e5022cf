* supply ramp

* VDD from 0 V over 10 us, then points every microsecond to 60 us. Each point
* cuts the time step while the bias core starts. With the ramp's two points
* alone the transient stops with timestep too small at the core's degeneration
* node. The DC value is the full supply, for the operating point.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd}
+ 11u {vdd} 12u {vdd} 13u {vdd} 14u {vdd} 15u {vdd} 16u {vdd} 17u {vdd} 18u {vdd} 19u {vdd} 20u {vdd}
+ 21u {vdd} 22u {vdd} 23u {vdd} 24u {vdd} 25u {vdd} 26u {vdd} 27u {vdd} 28u {vdd} 29u {vdd} 30u {vdd}
+ 31u {vdd} 32u {vdd} 33u {vdd} 34u {vdd} 35u {vdd} 36u {vdd} 37u {vdd} 38u {vdd} 39u {vdd} 40u {vdd}
+ 41u {vdd} 42u {vdd} 43u {vdd} 44u {vdd} 45u {vdd} 46u {vdd} 47u {vdd} 48u {vdd} 49u {vdd} 50u {vdd}
+ 51u {vdd} 52u {vdd} 53u {vdd} 54u {vdd} 55u {vdd} 56u {vdd} 57u {vdd} 58u {vdd} 59u {vdd} 60u {vdd})
