import numpy as np

LSB = 0.05
SIGMA = 0.007
CONVERTERS = 100000

rng = np.random.default_rng(4)
offsets = rng.normal(0.0, SIGMA, size=(CONVERTERS, 15))
inl = np.abs(offsets).max(axis=1) / LSB
dnl = np.abs(np.diff(offsets, axis=1)).max(axis=1) / LSB

# the locked INL row judges 30 converters and passes only if every one does
inl_pass = np.mean(inl <= 0.5)
print(f"converters over 0.5 LSB of INL: {1 - inl_pass:.2%}")
print(f"30-sample INL row passes: {inl_pass ** 30:.1%}")
print(f"spacing sigma: {np.std(np.diff(offsets, axis=1)) * 1000:.1f} mV")
print(f"converters over 0.5 LSB of DNL: {np.mean(dnl > 0.5):.1%}")
