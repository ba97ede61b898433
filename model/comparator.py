# ----------------------------------------------------------------------------
# comparator.py : trip point against common mode, and decision noise
# ----------------------------------------------------------------------------
import numpy as np


def trip_v(cm, low, high, cm_low, cm_high):
    """Trip point at common mode cm, linear between (cm_low, low) and
    (cm_high, high) and held outside. low and high broadcast against cm."""
    share = np.clip((np.asarray(cm) - cm_low) / (cm_high - cm_low), 0.0, 1.0)
    return np.asarray(low) + (np.asarray(high) - np.asarray(low)) * share


def nominal_trips(params):
    return np.array([[params.trip_low_v, params.trip_high_v]])


def instance_trips(params, count, rng):
    """(count, 2) trip pairs at (cm_low, cm_high). The mismatch runs give only
    a few seeds, so the instances draw from a bivariate normal with the mean
    and covariance of those seeds' pairs, from the caller's fixed-seed rng."""
    seeds = params.seed_trips_v
    mean = seeds.mean(axis=0)
    covariance = np.cov(seeds, rowvar=False)
    return rng.multivariate_normal(mean, covariance, size=count, method="eigh")


def decide(diff, cm, trips, params, noise_rms=0.0, rng=None):
    """cmp: 1 where v(tp) - v(tn), plus one noise draw per decision, lies below
    the trip at that decision's common mode. trips is (instances, 2) against
    diff and cm of (instances, samples)."""
    trip = trip_v(cm, trips[:, :1], trips[:, 1:], params.cm_low_v, params.cm_high_v)
    if noise_rms > 0:
        diff = diff + rng.normal(0.0, noise_rms, np.shape(diff))
    return diff < trip
