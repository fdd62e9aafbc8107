# Path replay

## 1. CI sample

Not written yet.

## 2. Whole library

The paths of mux2i_1, a2bb2o_4, fa_1 and o311ai_2 (`tests/cases/designs/path.v`) have not been replayed yet. They stand on `signoff/pending` as `plan:path-replay:library` until the release run makes them.
