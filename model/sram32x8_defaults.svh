// Model parameter defaults
// Typical-corner figures of the model bench (signoff sim signoff/sram32x8.toml model --corner tt,
// 2026-12-24), shared by the model and its two benches.
`define SRAM32X8_T_CAPTURE    0.364
`define SRAM32X8_T_WORDLINE   0.526
`define SRAM32X8_T_REPLICA    0.420
`define SRAM32X8_T_SENSE      0.327
`define SRAM32X8_T_LATCH      0.308
`define SRAM32X8_T_Q          0.139
`define SRAM32X8_T_RECOVER    1.0
`define SRAM32X8_E_FIXED_PJ   1.295
`define SRAM32X8_E_COLUMNS_PJ 1.693
`define SRAM32X8_E_WRITE_PJ   2.209
`define SRAM32X8_I_STANDBY_UA 0.0151
