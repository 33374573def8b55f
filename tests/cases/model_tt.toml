# Synthetic tt parameter set for developing the model deck; its figures are made up, not measured
label = "synthetic tt"
reference_hz = 250e6

[tank]
temperatures = [-40.0, 125.0]
tspc_shift_mhz = 0.4
vtune = [0.000, 0.050, 0.100, 0.150, 0.200, 0.250, 0.300, 0.350, 0.400, 0.450, 0.500]
cold_mhz = [
  [6449.04, 6462.71, 6483.36, 6509.94, 6540.84, 6574.00, 6607.16, 6638.06, 6664.64, 6685.29, 6698.96],
  [6384.88, 6398.13, 6418.14, 6443.91, 6473.85, 6506.00, 6538.15, 6568.09, 6593.86, 6613.87, 6627.12],
  [6320.64, 6333.47, 6352.87, 6377.83, 6406.85, 6438.00, 6469.15, 6498.17, 6523.13, 6542.53, 6555.36],
  [6256.32, 6268.75, 6287.53, 6311.72, 6339.83, 6370.00, 6400.17, 6428.28, 6452.47, 6471.25, 6483.68],
  [6191.92, 6203.96, 6222.15, 6245.57, 6272.78, 6302.00, 6331.22, 6358.43, 6381.85, 6400.04, 6412.08],
  [6127.45, 6139.10, 6156.70, 6179.37, 6205.72, 6234.00, 6262.28, 6288.63, 6311.30, 6328.90, 6340.55],
  [6062.89, 6074.17, 6091.21, 6113.14, 6138.63, 6166.00, 6193.37, 6218.86, 6240.79, 6257.83, 6269.11],
  [5998.27, 6009.18, 6025.65, 6046.87, 6071.53, 6098.00, 6124.47, 6149.13, 6170.35, 6186.82, 6197.73],
  [5933.57, 5944.11, 5960.05, 5980.56, 6004.41, 6030.00, 6055.59, 6079.44, 6099.95, 6115.89, 6126.43],
  [5868.79, 5878.99, 5894.39, 5914.22, 5937.26, 5962.00, 5986.74, 6009.78, 6029.61, 6045.01, 6055.21],
  [5803.95, 5813.80, 5828.67, 5847.83, 5870.10, 5894.00, 5917.90, 5940.17, 5959.33, 5974.20, 5984.05],
  [5739.03, 5748.54, 5762.91, 5781.41, 5802.92, 5826.00, 5849.08, 5870.59, 5889.09, 5903.46, 5912.97],
  [5674.04, 5683.22, 5697.09, 5714.95, 5735.72, 5758.00, 5780.28, 5801.05, 5818.91, 5832.78, 5841.96],
  [5608.98, 5617.84, 5631.23, 5648.46, 5668.50, 5690.00, 5711.50, 5731.54, 5748.77, 5762.16, 5771.02],
  [5543.85, 5552.39, 5565.31, 5581.93, 5601.26, 5622.00, 5642.74, 5662.07, 5678.69, 5691.61, 5700.15],
  [5478.65, 5486.89, 5499.34, 5515.37, 5534.00, 5554.00, 5574.00, 5592.63, 5608.66, 5621.11, 5629.35],
]
hot_mhz = [
  [6385.91, 6399.57, 6420.22, 6446.80, 6477.70, 6510.86, 6544.03, 6574.93, 6601.51, 6622.15, 6635.82],
  [6323.68, 6336.93, 6356.94, 6382.71, 6412.66, 6444.80, 6476.95, 6506.90, 6532.66, 6552.68, 6565.92],
  [6261.34, 6274.18, 6293.57, 6318.53, 6347.55, 6378.70, 6409.85, 6438.87, 6463.84, 6483.23, 6496.06],
  [6198.88, 6211.31, 6230.10, 6254.28, 6282.39, 6312.56, 6342.73, 6370.84, 6395.03, 6413.81, 6426.24],
  [6136.30, 6148.34, 6166.53, 6189.95, 6217.16, 6246.38, 6275.60, 6302.82, 6326.23, 6344.42, 6356.46],
  [6073.61, 6085.26, 6102.87, 6125.53, 6151.88, 6180.16, 6208.44, 6234.79, 6257.46, 6275.06, 6286.72],
  [6010.80, 6022.08, 6039.11, 6061.05, 6086.54, 6113.90, 6141.27, 6166.76, 6188.70, 6205.73, 6217.01],
  [5947.88, 5958.79, 5975.26, 5996.48, 6021.14, 6047.61, 6074.08, 6098.74, 6119.96, 6136.43, 6147.34],
  [5884.84, 5895.39, 5911.32, 5931.84, 5955.68, 5981.28, 6006.87, 6030.71, 6051.23, 6067.16, 6077.71],
  [5821.70, 5831.89, 5847.29, 5867.12, 5890.17, 5914.91, 5939.64, 5962.69, 5982.52, 5997.92, 6008.11],
  [5758.45, 5768.29, 5783.17, 5802.33, 5824.60, 5848.50, 5872.40, 5894.67, 5913.82, 5928.70, 5938.55],
  [5695.08, 5704.60, 5718.97, 5737.47, 5758.97, 5782.06, 5805.14, 5826.64, 5845.15, 5859.52, 5869.03],
  [5631.61, 5640.80, 5654.67, 5672.53, 5693.29, 5715.58, 5737.86, 5758.62, 5776.48, 5790.36, 5799.54],
  [5568.04, 5576.90, 5590.29, 5607.52, 5627.56, 5649.06, 5670.57, 5690.60, 5707.84, 5721.22, 5730.08],
  [5504.36, 5512.91, 5525.82, 5542.45, 5561.77, 5582.51, 5603.25, 5622.58, 5639.21, 5652.12, 5660.66],
  [5440.58, 5448.82, 5461.27, 5477.30, 5495.93, 5515.93, 5535.93, 5554.56, 5570.59, 5583.04, 5591.28],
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
amplitude_v = [0.42, 0.38]
centre_phase_deg = [4.0, 2.5]
quad_phase_deg = [80.0, 78.0]
quad_offset_mv = [8.0, 9.0]
trim_step_mv = 2.0

[map]
period_s = 4.0e-9
theta_deg = [0.0, 7.5, 15.0, 22.5, 30.0, 37.5, 45.0, 52.5, 60.0, 67.5, 75.0, 82.5, 90.0, 97.5, 105.0, 112.5, 120.0, 127.5, 135.0, 142.5, 150.0, 157.5, 165.0, 172.5]
correction_rad = [0.01000, 0.09765, 0.17732, 0.24213, 0.28713, 0.30978, 0.31000, 0.28978, 0.25249, 0.20213, 0.14268, 0.07765, 0.01000, -0.05765, -0.12268, -0.18213, -0.23249, -0.26978, -0.29000, -0.28978, -0.26713, -0.22213, -0.15732, -0.07765]
