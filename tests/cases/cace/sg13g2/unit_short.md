
# CACE Summary for unit

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Least output resistance, vout_lo to VDD | ngspice              | rout_min             |         10 MOhm | 2.140 MOhm |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| Compliance edge, output resistance at 10 MOhm | ngspice              | edge_v               |               ​ |          ​ |            ​ |          ​ |        0.5 V |    0.760 V |   Fail ❌    |
| Least output resistance, vout_lo to VDD | ngspice              | rout_min             |         10 MOhm | 3.040 MOhm |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| Compliance edge, output resistance at 10 MOhm | ngspice              | edge_v               |               ​ |          ​ |            ​ |          ​ |        0.5 V |    0.565 V |   Fail ❌    |
| Least output resistance, vout_lo to VDD | ngspice              | rout_min             |         10 MOhm | 1.935 MOhm |            ​ |          ​ |            ​ |          ​ |   Fail ❌    |
| Compliance edge, output resistance at 10 MOhm | ngspice              | edge_v               |               ​ |          ​ |            ​ |          ​ |        0.5 V |    0.985 V |   Fail ❌    |
| Unit-current sigma/I, 200 cells, seed 4 | ngspice              | sigma_rel            |               ​ |          ​ |            ​ |          ​ |          1 % |    0.778 % |   Pass ✅    |

