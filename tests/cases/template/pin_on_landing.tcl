# Metal2 over the lower part of pin A's landing; must fail
set metal2_boxes {{0.38 1.60 0.58 2.20}}
