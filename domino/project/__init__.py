"""project: what the project proves of itself: the unmet list and the release, the blind checks, the package's
import layers, and the test session's guards (nothing skipped, the tree untouched, the quick marker)."""
