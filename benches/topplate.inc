* sar8 top-plate coupling of the comparator noise
* Every whole-converter bench includes this, so that each sees the same top-plate load. The
* bench drives noise_p and noise_n, with 0 V where it adds no noise.
rnoisep noise_p noise_pr 1k
rnoisen noise_n noise_nr 1k
cnoisep noise_pr xadc.xcore.topp 1f
cnoisen noise_nr xadc.xcore.topn 1f
