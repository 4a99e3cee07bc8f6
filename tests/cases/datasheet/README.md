# small

small is a clock generator used to test the datasheet.

```
ref_clk ─► PFD ─► CP ─► VCO ─► clk_out
```

## Control logic

The logic is in `rtl/`.

After reset release the logic enables the bias for 100 reference cycles.

### Registers

| address | bits | field | reset | access |
|---|---|---|---|---|
| 0x0 | 1:0 | mode | 0 | rw |

| mode code | mode |
|---|---|
| 0 | x5 |
| 1 | fallback |
| 2 | tripler for the 2.4 GHz grade, not built |

### Clock domains

One domain.

## Using it

| port | direction | description |
|---|---|---|
| ref_clk | input | reference |
