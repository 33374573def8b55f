# Synthetic ff parameter set for developing the model deck; its figures are made up, not measured
label = "synthetic ff"
reference_hz = 250e6

[tank]
temperatures = [-40.0, 125.0]
tspc_shift_mhz = 0.4
vtune = [0.000, 0.050, 0.100, 0.150, 0.200, 0.250, 0.300, 0.350, 0.400, 0.450, 0.500]
cold_mhz = [
  [6523.01, 6537.17, 6558.57, 6586.12, 6618.13, 6652.50, 6686.87, 6718.88, 6746.43, 6767.83, 6781.99],
  [6458.94, 6472.68, 6493.42, 6520.13, 6551.18, 6584.50, 6617.82, 6648.87, 6675.58, 6696.32, 6710.06],
  [6394.79, 6408.10, 6428.21, 6454.10, 6484.20, 6516.50, 6548.80, 6578.90, 6604.79, 6624.90, 6638.21],
  [6330.56, 6343.46, 6362.95, 6388.04, 6417.20, 6448.50, 6479.80, 6508.96, 6534.05, 6553.54, 6566.44],
  [6266.26, 6278.75, 6297.63, 6321.93, 6350.18, 6380.50, 6410.82, 6439.07, 6463.37, 6482.25, 6494.74],
  [6201.87, 6213.97, 6232.25, 6255.78, 6283.14, 6312.50, 6341.86, 6369.22, 6392.75, 6411.03, 6423.13],
  [6137.41, 6149.12, 6166.81, 6189.60, 6216.08, 6244.50, 6272.92, 6299.40, 6322.19, 6339.88, 6351.59],
  [6072.87, 6084.20, 6101.32, 6123.37, 6148.99, 6176.50, 6204.01, 6229.63, 6251.68, 6268.80, 6280.13],
  [6008.25, 6019.22, 6035.78, 6057.11, 6081.89, 6108.50, 6135.11, 6159.89, 6181.22, 6197.78, 6208.75],
  [5943.56, 5954.16, 5970.18, 5990.80, 6014.77, 6040.50, 6066.23, 6090.20, 6110.82, 6126.84, 6137.44],
  [5878.80, 5889.05, 5904.53, 5924.46, 5947.63, 5972.50, 5997.37, 6020.54, 6040.47, 6055.95, 6066.20],
  [5813.96, 5823.87, 5838.82, 5858.09, 5880.47, 5904.50, 5928.53, 5950.91, 5970.18, 5985.13, 5995.04],
  [5749.06, 5758.62, 5773.07, 5791.67, 5813.29, 5836.50, 5859.71, 5881.33, 5899.93, 5914.38, 5923.94],
  [5684.08, 5693.31, 5707.26, 5725.22, 5746.09, 5768.50, 5790.91, 5811.78, 5829.74, 5843.69, 5852.92],
  [5619.03, 5627.94, 5641.40, 5658.73, 5678.88, 5700.50, 5722.12, 5742.27, 5759.60, 5773.06, 5781.97],
  [5553.91, 5562.50, 5575.49, 5592.21, 5611.64, 5632.50, 5653.36, 5672.79, 5689.51, 5702.50, 5711.09],
]
hot_mhz = [
  [6461.68, 6475.84, 6497.23, 6524.78, 6556.80, 6591.16, 6625.53, 6657.55, 6685.10, 6706.49, 6720.65],
  [6399.47, 6413.20, 6433.95, 6460.66, 6491.70, 6525.03, 6558.35, 6589.40, 6616.11, 6636.85, 6650.58],
  [6337.14, 6350.45, 6370.56, 6396.45, 6426.55, 6458.85, 6491.15, 6521.24, 6547.14, 6567.25, 6580.56],
  [6274.70, 6287.60, 6307.08, 6332.17, 6361.33, 6392.64, 6423.94, 6453.10, 6478.19, 6497.67, 6510.57],
  [6212.14, 6224.63, 6243.51, 6267.81, 6296.06, 6326.38, 6356.71, 6384.95, 6409.26, 6428.13, 6440.63],
  [6149.47, 6161.57, 6179.84, 6203.38, 6230.73, 6260.10, 6289.46, 6316.81, 6340.35, 6358.63, 6370.73],
  [6086.68, 6098.39, 6116.08, 6138.87, 6165.35, 6193.77, 6222.20, 6248.68, 6271.46, 6289.15, 6300.86],
  [6023.78, 6035.11, 6052.23, 6074.28, 6099.91, 6127.41, 6154.92, 6180.54, 6202.59, 6219.71, 6231.04],
  [5960.77, 5971.73, 5988.29, 6009.62, 6034.41, 6061.01, 6087.62, 6112.41, 6133.73, 6150.30, 6161.26],
  [5897.65, 5908.25, 5924.26, 5944.89, 5968.85, 5994.58, 6020.31, 6044.28, 6064.90, 6080.92, 6091.52],
  [5834.42, 5844.66, 5860.15, 5880.08, 5903.25, 5928.12, 5952.98, 5976.15, 5996.09, 6011.57, 6021.82],
  [5771.08, 5780.98, 5795.94, 5815.20, 5837.59, 5861.61, 5885.64, 5908.03, 5927.29, 5942.25, 5952.15],
  [5707.64, 5717.20, 5731.65, 5750.25, 5771.87, 5795.08, 5818.29, 5839.91, 5858.51, 5872.96, 5882.52],
  [5644.09, 5653.32, 5667.27, 5685.23, 5706.10, 5728.51, 5750.92, 5771.79, 5789.75, 5803.70, 5812.93],
  [5580.44, 5589.35, 5602.81, 5620.14, 5640.28, 5661.91, 5683.53, 5703.68, 5721.01, 5734.47, 5743.38],
  [5516.68, 5525.28, 5538.26, 5554.98, 5574.41, 5595.27, 5616.13, 5635.56, 5652.28, 5665.27, 5673.86],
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
amplitude_v = [0.48, 0.44]
centre_phase_deg = [3.0, 2.0]
quad_phase_deg = [62.0, 60.0]
quad_offset_mv = [8.0, 9.0]
trim_step_mv = 2.0

[map]
period_s = 4.0e-9
theta_deg = [0.0, 7.5, 15.0, 22.5, 30.0, 37.5, 45.0, 52.5, 60.0, 67.5, 75.0, 82.5, 90.0, 97.5, 105.0, 112.5, 120.0, 127.5, 135.0, 142.5, 150.0, 157.5, 165.0, 172.5]
correction_rad = [0.01200, 0.11767, 0.21365, 0.29156, 0.34542, 0.37223, 0.37200, 0.34723, 0.30212, 0.24156, 0.17035, 0.09267, 0.01200, -0.06867, -0.14635, -0.21756, -0.27812, -0.32323, -0.34800, -0.34823, -0.32142, -0.26756, -0.18965, -0.09367]
