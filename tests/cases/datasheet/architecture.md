# Architecture

## Block diagram

```
clk -> line -> strobe
```

## Ports

| Port | Direction |
|---|---|
| clk_p | in |

## Registers

| Address | Register |
|---|---|
| 0x0 | CODE |
