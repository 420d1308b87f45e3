# Area of the drawn blocks

`make area` reads the bounding box of each block that `make layout` draws. The LO buffer, IF
buffer and bias are not drawn, so they are not in it, and the area is reported only.

## Last run

make area, 2026-12-25, exit 0. Bounding box of each drawn block's top cell in the GDS that make layout writes.

| Block | Width (um) | Height (um) | Area (um2) |
|---|---|---|---|
| cavmix_gm | 49.20 | 68.98 | 3394 |
| cavmix_load | 160.36 | 80.36 | 12887 |
| cavmix_quad | 34.70 | 39.20 | 1360 |
| all three | | | 17641 |
