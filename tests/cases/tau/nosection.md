# Input of tests/tau.test

### Open-loop gain

| tt | 1.2 | 27 | 66 |  |
