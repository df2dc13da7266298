// The routing grid of a generated cell, in template coordinates:
// columns c at x = 0.23 um * c (half sites), tracks t at y = 0.17 + 0.34 t um.
// li1 runs on tracks 1..10 in both directions; met1 on tracks 1..9 (10 is
// the VBP track); mcon may sit on tracks 1..8 (a met1 via pad on track 9
// would come within met1.2 of VBP).
#pragma once

namespace sh::route {

constexpr long kColPitch = 230;
constexpr long kTrackPitch = 340;
constexpr long kTrackOffset = 170;
constexpr int kLiTrackLo = 1, kLiTrackHi = 10;
constexpr int kM1TrackLo = 1, kM1TrackHi = 9;
constexpr int kViaTrackHi = 8;

inline long col_x(int c) { return kColPitch * c; }
inline long track_y(int t) { return kTrackOffset + kTrackPitch * t; }

}  // namespace sh::route
