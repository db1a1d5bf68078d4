* calquad trim pins held at a stated code: tri and trq from 0 to 63, offset
* binary, a level of (2c - 64) It on the rail; 32 (level 0) unless a bench sets it
.param tri=32 trq=32
VTRI0 tri0 0 {vdd*(tri - 2*floor(tri/2))}
VTRI1 tri1 0 {vdd*(floor(tri/2) - 2*floor(tri/4))}
VTRI2 tri2 0 {vdd*(floor(tri/4) - 2*floor(tri/8))}
VTRI3 tri3 0 {vdd*(floor(tri/8) - 2*floor(tri/16))}
VTRI4 tri4 0 {vdd*(floor(tri/16) - 2*floor(tri/32))}
VTRI5 tri5 0 {vdd*(floor(tri/32) - 2*floor(tri/64))}
VTRQ0 trq0 0 {vdd*(trq - 2*floor(trq/2))}
VTRQ1 trq1 0 {vdd*(floor(trq/2) - 2*floor(trq/4))}
VTRQ2 trq2 0 {vdd*(floor(trq/4) - 2*floor(trq/8))}
VTRQ3 trq3 0 {vdd*(floor(trq/8) - 2*floor(trq/16))}
VTRQ4 trq4 0 {vdd*(floor(trq/16) - 2*floor(trq/32))}
VTRQ5 trq5 0 {vdd*(floor(trq/32) - 2*floor(trq/64))}
