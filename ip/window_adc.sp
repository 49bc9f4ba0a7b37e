* window_adc: threshold ladder and the two window comparators
.subckt window_adc VBG VSEL_H EN_H SENSE IB_A IB_B VSET ABOVE BELOW AVIN AGND
XLADDER VBG VSEL_H EN_H VSET VHI VLO AVIN AGND reference_ladder
XABOVE SENSE VHI ABOVE IB_A EN_H AVIN AGND window_comparator
XBELOW VLO SENSE BELOW IB_B EN_H AVIN AGND window_comparator
.ends window_adc
