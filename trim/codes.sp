* Trim codes by corner, written by model/trim.py from the model bench at each corner (make trim). Do not edit by hand.
.param trim_code = {(corner_index == 0) * 8 + (corner_index == 1) * 8 + (corner_index == 2) * 8 + (corner_index == 3) * 8}
.param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2 = {floor(trim_code / 4) - 2 * floor(trim_code / 8)}
.param trim_bit3 = {floor(trim_code / 8) - 2 * floor(trim_code / 16)}
