# Listed misses

Test cases that fail today. Each is marked `#[ignore]` with the reason, so it does not fail CI. `make misses` runs them all and prints which still fail.

| Test | What it asks | Why it fails |
|---|---|---|
| tests/outline.rs `repeated_size_fails` | a LEF whose macro has two SIZE statements is refused | lef21 reads both and keeps the last, with no error, and `outline::lef_size` takes its macro from lef21 |
