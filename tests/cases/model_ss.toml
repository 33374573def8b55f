# Synthetic ss parameter set for developing the model deck; its figures are made up, not measured
label = "synthetic ss"
reference_hz = 250e6

[tank]
temperatures = [-40.0, 125.0]
tspc_shift_mhz = 0.4
vtune = [0.000, 0.050, 0.100, 0.150, 0.200, 0.250, 0.300, 0.350, 0.400, 0.450, 0.500]
cold_mhz = [
  [6365.99, 6379.12, 6398.95, 6424.48, 6454.15, 6486.00, 6517.85, 6547.52, 6573.05, 6592.88, 6606.01],
  [6301.73, 6314.45, 6333.66, 6358.39, 6387.14, 6418.00, 6448.86, 6477.61, 6502.34, 6521.55, 6534.27],
  [6237.39, 6249.70, 6268.31, 6292.27, 6320.11, 6350.00, 6379.89, 6407.73, 6431.69, 6450.30, 6462.61],
  [6172.97, 6184.89, 6202.91, 6226.10, 6253.06, 6282.00, 6310.94, 6337.90, 6361.09, 6379.11, 6391.03],
  [6108.47, 6120.01, 6137.45, 6159.90, 6185.99, 6214.00, 6242.01, 6268.10, 6290.55, 6307.99, 6319.53],
  [6043.89, 6055.06, 6071.93, 6093.65, 6118.90, 6146.00, 6173.10, 6198.35, 6220.07, 6236.94, 6248.11],
  [5979.25, 5990.05, 6006.36, 6027.37, 6051.79, 6078.00, 6104.21, 6128.63, 6149.64, 6165.95, 6176.75],
  [5914.52, 5924.97, 5940.74, 5961.05, 5984.66, 6010.00, 6035.34, 6058.95, 6079.26, 6095.03, 6105.48],
  [5849.73, 5859.82, 5875.07, 5894.70, 5917.51, 5942.00, 5966.49, 5989.30, 6008.93, 6024.18, 6034.27],
  [5784.86, 5794.61, 5809.34, 5828.30, 5850.34, 5874.00, 5897.66, 5919.70, 5938.66, 5953.39, 5963.14],
  [5719.92, 5729.33, 5743.56, 5761.87, 5783.15, 5806.00, 5828.85, 5850.13, 5868.44, 5882.67, 5892.08],
  [5654.91, 5664.00, 5677.73, 5695.40, 5715.95, 5738.00, 5760.05, 5780.60, 5798.27, 5812.00, 5821.09],
  [5589.83, 5598.60, 5611.84, 5628.90, 5648.72, 5670.00, 5691.28, 5711.10, 5728.16, 5741.40, 5750.17],
  [5524.68, 5533.14, 5545.91, 5562.36, 5581.48, 5602.00, 5622.52, 5641.64, 5658.09, 5670.86, 5679.32],
  [5459.46, 5467.61, 5479.93, 5495.79, 5514.22, 5534.00, 5553.78, 5572.21, 5588.07, 5600.39, 5608.54],
  [5394.17, 5402.03, 5413.90, 5429.18, 5446.94, 5466.00, 5485.06, 5502.82, 5518.10, 5529.97, 5537.83],
]
hot_mhz = [
  [6300.31, 6313.43, 6333.26, 6358.79, 6388.46, 6420.31, 6452.16, 6481.84, 6507.37, 6527.19, 6540.32],
  [6238.09, 6250.80, 6270.01, 6294.75, 6323.50, 6354.36, 6385.22, 6413.97, 6438.70, 6457.91, 6470.63],
  [6175.75, 6188.06, 6206.67, 6230.63, 6258.47, 6288.36, 6318.25, 6346.09, 6370.05, 6388.66, 6400.97],
  [6113.28, 6125.21, 6143.22, 6166.42, 6193.38, 6222.32, 6251.26, 6278.22, 6301.41, 6319.43, 6331.35],
  [6050.70, 6062.24, 6079.68, 6102.13, 6128.23, 6156.24, 6184.24, 6210.34, 6232.79, 6250.23, 6261.77],
  [5988.01, 5999.17, 6016.04, 6037.76, 6063.01, 6090.11, 6117.21, 6142.46, 6164.18, 6181.05, 6192.22],
  [5925.19, 5935.99, 5952.31, 5973.32, 5997.74, 6023.95, 6050.16, 6074.57, 6095.58, 6111.90, 6122.70],
  [5862.26, 5872.71, 5888.48, 5908.79, 5932.40, 5957.74, 5983.08, 6006.69, 6027.00, 6042.77, 6053.22],
  [5799.22, 5809.31, 5824.56, 5844.19, 5867.00, 5891.49, 5915.98, 5938.80, 5958.43, 5973.67, 5983.77],
  [5736.07, 5745.82, 5760.54, 5779.51, 5801.55, 5825.21, 5848.87, 5870.91, 5889.87, 5904.60, 5914.35],
  [5672.80, 5682.22, 5696.44, 5714.75, 5736.04, 5758.88, 5781.73, 5803.01, 5821.33, 5835.55, 5844.96],
  [5609.43, 5618.52, 5632.24, 5649.92, 5670.47, 5692.52, 5714.57, 5735.12, 5752.79, 5766.52, 5775.61],
  [5545.95, 5554.71, 5567.96, 5585.02, 5604.84, 5626.12, 5647.40, 5667.22, 5684.27, 5697.52, 5706.29],
  [5482.36, 5490.81, 5503.59, 5520.04, 5539.15, 5559.68, 5580.20, 5599.32, 5615.77, 5628.54, 5637.00],
  [5418.66, 5426.81, 5439.13, 5454.99, 5473.42, 5493.20, 5512.98, 5531.41, 5547.27, 5559.59, 5567.74],
  [5354.86, 5362.71, 5374.58, 5389.86, 5407.62, 5426.68, 5445.75, 5463.51, 5478.79, 5490.66, 5498.51],
]

[vdac]
pole_hz = 1.0e6
vtune = [
  0.00000, 0.00201, 0.00402, 0.00603, 0.00804, 0.01005, 0.01206, 0.01407,
  0.01608, 0.01809, 0.02010, 0.02210, 0.02411, 0.02612, 0.02813, 0.03013,
  0.03214, 0.03415, 0.03615, 0.03816, 0.04016, 0.04217, 0.04417, 0.04617,
  0.04817, 0.05018, 0.05218, 0.05418, 0.05617, 0.05817, 0.06017, 0.06217,
  0.06416, 0.06616, 0.06815, 0.07015, 0.07214, 0.07413, 0.07612, 0.07811,
  0.08010, 0.08209, 0.08407, 0.08606, 0.08804, 0.09003, 0.09201, 0.09399,
  0.09597, 0.09795, 0.09993, 0.10190, 0.10388, 0.10585, 0.10782, 0.10980,
  0.11177, 0.11374, 0.11571, 0.11767, 0.11964, 0.12160, 0.12357, 0.12553,
  0.12749, 0.12945, 0.13141, 0.13337, 0.13532, 0.13728, 0.13923, 0.14118,
  0.14314, 0.14509, 0.14703, 0.14898, 0.15093, 0.15287, 0.15482, 0.15676,
  0.15870, 0.16065, 0.16259, 0.16452, 0.16646, 0.16840, 0.17033, 0.17227,
  0.17420, 0.17614, 0.17807, 0.18000, 0.18193, 0.18386, 0.18578, 0.18771,
  0.18964, 0.19156, 0.19349, 0.19541, 0.19733, 0.19925, 0.20118, 0.20310,
  0.20502, 0.20694, 0.20885, 0.21077, 0.21269, 0.21461, 0.21652, 0.21844,
  0.22035, 0.22227, 0.22418, 0.22610, 0.22801, 0.22992, 0.23184, 0.23375,
  0.23566, 0.23757, 0.23949, 0.24140, 0.24331, 0.24522, 0.24713, 0.24904,
  0.25096, 0.25287, 0.25478, 0.25669, 0.25860, 0.26051, 0.26243, 0.26434,
  0.26625, 0.26816, 0.27008, 0.27199, 0.27390, 0.27582, 0.27773, 0.27965,
  0.28156, 0.28348, 0.28539, 0.28731, 0.28923, 0.29115, 0.29306, 0.29498,
  0.29690, 0.29882, 0.30075, 0.30267, 0.30459, 0.30651, 0.30844, 0.31036,
  0.31229, 0.31422, 0.31614, 0.31807, 0.32000, 0.32193, 0.32386, 0.32580,
  0.32773, 0.32967, 0.33160, 0.33354, 0.33548, 0.33741, 0.33935, 0.34130,
  0.34324, 0.34518, 0.34713, 0.34907, 0.35102, 0.35297, 0.35491, 0.35686,
  0.35882, 0.36077, 0.36272, 0.36468, 0.36663, 0.36859, 0.37055, 0.37251,
  0.37447, 0.37643, 0.37840, 0.38036, 0.38233, 0.38429, 0.38626, 0.38823,
  0.39020, 0.39218, 0.39415, 0.39612, 0.39810, 0.40007, 0.40205, 0.40403,
  0.40601, 0.40799, 0.40997, 0.41196, 0.41394, 0.41593, 0.41791, 0.41990,
  0.42189, 0.42388, 0.42587, 0.42786, 0.42985, 0.43185, 0.43384, 0.43584,
  0.43783, 0.43983, 0.44183, 0.44383, 0.44582, 0.44782, 0.44982, 0.45183,
  0.45383, 0.45583, 0.45783, 0.45984, 0.46184, 0.46385, 0.46585, 0.46786,
  0.46987, 0.47187, 0.47388, 0.47589, 0.47790, 0.47990, 0.48191, 0.48392,
  0.48593, 0.48794, 0.48995, 0.49196, 0.49397, 0.49598, 0.49799, 0.50000,
]

[samplers]
amplitude_v = [0.33, 0.29]
centre_phase_deg = [5.0, 3.5]
quad_phase_deg = [95.0, 92.0]
quad_offset_mv = [8.0, 9.0]
trim_step_mv = 2.0

[map]
period_s = 4.0e-9
theta_deg = [0.0, 7.5, 15.0, 22.5, 30.0, 37.5, 45.0, 52.5, 60.0, 67.5, 75.0, 82.5, 90.0, 97.5, 105.0, 112.5, 120.0, 127.5, 135.0, 142.5, 150.0, 157.5, 165.0, 172.5]
correction_rad = [0.00400, 0.04782, 0.08766, 0.12007, 0.14256, 0.15389, 0.15400, 0.14389, 0.12524, 0.10007, 0.07034, 0.03782, 0.00400, -0.02982, -0.06234, -0.09207, -0.11724, -0.13589, -0.14600, -0.14589, -0.13456, -0.11207, -0.07966, -0.03982]
