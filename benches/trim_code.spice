* Ramflat static TRIM drives from the parameter code (32 unless a row sets it)
.param code=32
vtrim0 trim0_drive 0 dc {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vtrim1 trim1_drive 0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 trim2_drive 0 dc {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 trim3_drive 0 dc {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 trim4_drive 0 dc {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vtrim5 trim5_drive 0 dc {vdd * (floor(code / 32) - 2 * floor(code / 64))}
