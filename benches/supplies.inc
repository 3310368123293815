* supplies through 1 ohm of grid, with 100 pF of decoupling each
VVDD VDDS 0 {vdd}
RVDD VDDS VDD 1
XCVDD VDD 0 cap_cmim w=260u l=260u
VDVDD DVDDS 0 {dvdd}
RDVDD DVDDS DVDD 1
XCDVDD DVDD 0 cap_cmim w=260u l=260u
