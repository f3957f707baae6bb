// Self-checking bench of the self-test logic against its own reference model
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <random>
#include <sstream>
#include <string>
#include <vector>

#include "Vselftest.h"
#include "verilated.h"

namespace {

constexpr int WAIT_CLOCKS = 32;
constexpr int COUNT_CLOCKS = 256;
constexpr int PASS_LOW = 152;
constexpr int PASS_HIGH = 168;
constexpr int COUNT_BITS = 9;
constexpr int FRAME_BITS = COUNT_BITS + 1;
constexpr int TICKS = 16;
constexpr int FALLING_TICK = TICKS / 2;
constexpr int UNKNOWN = -1;

// Frame positions, counted in rising edges with test_mode high
constexpr long LAST_COUNTED = WAIT_CLOCKS + COUNT_CLOCKS - 1;
constexpr long FIRST_BIT = LAST_COUNTED + 2;
constexpr long LAST_BIT = FIRST_BIT + FRAME_BITS - 1;

struct Stream {
  std::string name;
  int count = 0;
  std::vector<int> preamble;
  std::vector<int> test;
};

// Behaviour as the tester sees it, kept as an edge index from the first rising edge
// after test_mode rose, not as the RTL's states. UNKNOWN marks power-up values.
class Reference {
 public:
  void reset() {
    first_ = second_ = 0;
    known_ = true;
    active_ = 0;
    ones_ = 0;
    sdo_ = done_ = 0;
  }

  void rising_edge(int test_en, int bit) {
    if (second_ == 0) {
      known_ = true;
      active_ = 0;
      ones_ = 0;
      sdo_ = done_ = 0;
    } else if (second_ == UNKNOWN) {
      known_ = false;
    } else if (known_) {
      const long index = active_++;
      if (index >= WAIT_CLOCKS && index <= LAST_COUNTED) {
        ones_ += bit;
      } else if (index >= FIRST_BIT && index <= LAST_BIT) {
        sdo_ = frame_bit(static_cast<int>(index - FIRST_BIT));
        done_ = 1;
        if (index == LAST_BIT) ++frames_;
      } else if (index > LAST_BIT) {
        sdo_ = passed();
        done_ = 1;
      }
    }
    second_ = first_;
    first_ = test_en;
  }

  int test_mode() const { return second_; }
  int test_sdo() const { return known_ ? sdo_ : UNKNOWN; }
  int test_done() const { return known_ ? done_ : UNKNOWN; }
  bool known() const { return known_ && second_ != UNKNOWN; }
  long active() const { return known_ ? active_ : -1; }
  long frames() const { return frames_; }

 private:
  int passed() const { return ones_ >= PASS_LOW && ones_ <= PASS_HIGH; }

  int frame_bit(int position) const {
    if (position < COUNT_BITS) return (ones_ >> (COUNT_BITS - 1 - position)) & 1;
    return passed();
  }

  int first_ = UNKNOWN;
  int second_ = UNKNOWN;
  bool known_ = false;
  long active_ = 0;
  int ones_ = 0;
  int sdo_ = 0;
  int done_ = 0;
  long frames_ = 0;
};

std::vector<int> parse_bits(const std::string& text, int line) {
  std::vector<int> bits;
  for (char c : text) {
    if (c != '0' && c != '1') {
      std::fprintf(stderr, "streams line %d: not a bit '%c'\n", line, c);
      std::exit(2);
    }
    bits.push_back(c - '0');
  }
  return bits;
}

std::vector<Stream> read_streams(const char* path) {
  std::ifstream file(path);
  if (!file) {
    std::fprintf(stderr, "cannot read %s\n", path);
    std::exit(2);
  }
  std::vector<Stream> streams;
  std::string text;
  int line = 0;
  while (std::getline(file, text)) {
    ++line;
    if (text.empty() || text[0] == '#') continue;
    std::istringstream fields(text);
    std::string keyword, preamble, test;
    Stream stream;
    if (!(fields >> keyword >> stream.name >> stream.count >> preamble >> test) || keyword != "stream") {
      std::fprintf(stderr, "streams line %d: expected 'stream NAME COUNT PREAMBLE TEST'\n", line);
      std::exit(2);
    }
    stream.preamble = parse_bits(preamble, line);
    stream.test = parse_bits(test, line);
    if (stream.preamble.empty() || static_cast<long>(stream.test.size()) <= LAST_BIT) {
      std::fprintf(stderr, "streams line %d: stream too short\n", line);
      std::exit(2);
    }
    long ones = 0;
    for (long i = WAIT_CLOCKS; i <= LAST_COUNTED; ++i) ones += stream.test[i];
    if (ones != stream.count) {
      std::fprintf(stderr, "streams line %d: %s counts %ld ones, not %d\n", line, stream.name.c_str(), ones,
                   stream.count);
      std::exit(2);
    }
    streams.push_back(stream);
  }
  if (streams.empty()) {
    std::fprintf(stderr, "%s holds no stream\n", path);
    std::exit(2);
  }
  return streams;
}

enum class Pin { test_en, rst_n };

struct Change {
  int tick;
  Pin pin;
  int value;
};

class Bench {
 public:
  Bench(VerilatedContext* context, const std::vector<Stream>& streams, uint32_t seed)
      : context_(context), streams_(streams), random_(seed), decoded_(streams.size(), 0) {}

  void power_up(int enable) {
    // A new draw of power-up values for every model
    context_->randSeed(pick(1, 1 << 30));
    dut_ = std::make_unique<Vselftest>(context_);
    frames_ += reference_.frames();
    reference_ = Reference();
    dut_->clk = 0;
    dut_->rst_n = 1;
    dut_->test_en = enable;
    dut_->bitstream = 0;
    dut_->eval();
    sampled_enable_ = dut_->test_en;
    sampled_bit_ = dut_->bitstream;
    tick_ = 0;
    stream_ = nullptr;
    tester_.clear();
  }

  // One clock period: rising edge at tick 0, falling edge and bit stream change at the
  // middle. Pin changes are placed from tick 1 on so that none meets a rising edge.
  void period(const std::vector<Change>& changes = {}) {
    for (int t = 0; t < TICKS; ++t) {
      dut_->clk = t < FALLING_TICK;
      for (const Change& change : changes) {
        if (change.tick != t) continue;
        if (change.pin == Pin::test_en) dut_->test_en = change.value;
        if (change.pin == Pin::rst_n) dut_->rst_n = change.value;
      }
      if (t == FALLING_TICK) dut_->bitstream = next_bit();
      dut_->eval();

      if (!dut_->rst_n) {
        reference_.reset();
      } else if (t == 0) {
        reference_.rising_edge(sampled_enable_, sampled_bit_);
        record_tester_bit();
      }
      sampled_enable_ = dut_->test_en;
      sampled_bit_ = dut_->bitstream;
      compare(t);
      ++tick_;
    }
  }

  int phase() { return pick(1, TICKS - 1); }
  void raise_enable() { period({{phase(), Pin::test_en, 1}}); }
  void drop_enable() { period({{phase(), Pin::test_en, 0}}); }

  // TEST_EN low for part of a clock between two rising edges
  void glitch_enable() {
    const int fall = pick(1, TICKS - 2);
    period({{fall, Pin::test_en, 0}, {pick(fall + 1, TICKS - 1), Pin::test_en, 1}});
  }

  void reset_pulse() {
    const int start = pick(1, TICKS - 2);
    const int held = pick(0, 2);
    if (held == 0) {
      period({{start, Pin::rst_n, 0}, {pick(start + 1, TICKS - 1), Pin::rst_n, 1}});
      return;
    }
    period({{start, Pin::rst_n, 0}});
    for (int i = 1; i < held; ++i) period();
    period({{phase(), Pin::rst_n, 1}});
  }

  // Runs clocks until the reference has counted this many edges in test mode
  void run_to(long index) {
    for (int guard = 0; reference_.active() < index; ++guard) {
      if (guard > 2 * (LAST_BIT + 8)) {
        std::fprintf(stderr, "bench stuck at edge %ld of %ld\n", reference_.active(), index);
        std::exit(2);
      }
      period();
    }
  }

  void idle(int clocks) {
    for (int i = 0; i < clocks; ++i) period();
  }

  void use_stream(size_t index) { stream_ = &streams_[index]; stream_index_ = index; }

  int pick(int low, int high) { return std::uniform_int_distribution<int>(low, high)(random_); }

  void start_counting() { counting_from_ = tick_; }

  long checks() const { return checks_; }
  long failures() const { return failures_; }
  long counted_ticks() const { return tick_ - counting_from_; }
  long frames() const { return frames_ + reference_.frames(); }
  const std::vector<long>& decoded() const { return decoded_; }

 private:
  int next_bit() {
    // The test current is in from the first edge of test mode, so the stream's test part
    // starts there. Before that the loop converts whatever was on the pins.
    if (stream_ == nullptr) return pick(0, 1);
    if (reference_.test_mode() == 1 && reference_.known()) {
      const long index = reference_.active();
      return stream_->test[index % static_cast<long>(stream_->test.size())];
    }
    return stream_->preamble[(tick_ / TICKS) % stream_->preamble.size()];
  }

  void compare(int t) {
    check("test_mode", reference_.test_mode(), dut_->test_mode, t);
    check("test_sdo", reference_.test_sdo(), dut_->test_sdo, t);
    check("test_done", reference_.test_done(), dut_->test_done, t);
  }

  void check(const char* name, int expected, int seen, int t) {
    if (expected == UNKNOWN) return;
    ++checks_;
    if (expected == seen) return;
    ++failures_;
    if (failures_ <= 20)
      std::printf("mismatch: %s is %d, expected %d, clock %ld tick %d, edge %ld of test mode, stream %s\n", name,
                  seen, expected, tick_ / TICKS, t, reference_.active(), stream_ ? stream_->name.c_str() : "none");
  }

  // Tester's view: the bits after TEST_DONE rose, sampled at rising edges, decoded into a count
  void record_tester_bit() {
    if (!reference_.known() || reference_.test_mode() != 1) {
      tester_.clear();
      return;
    }
    const long index = reference_.active() - 1;
    if (index < FIRST_BIT || index > LAST_BIT) return;
    tester_.push_back(dut_->test_sdo);
    if (index != LAST_BIT) return;
    int count = 0;
    for (int i = 0; i < COUNT_BITS; ++i) count = (count << 1) | tester_[i];
    const int passed = tester_[COUNT_BITS];
    tester_.clear();
    if (stream_ == nullptr) return;
    const int expected_pass = stream_->count >= PASS_LOW && stream_->count <= PASS_HIGH;
    ++decoded_[stream_index_];
    if (count == stream_->count && passed == expected_pass) return;
    ++failures_;
    if (failures_ <= 20)
      std::printf("mismatch: stream %s decoded as count %d pass %d, expected %d pass %d\n", stream_->name.c_str(),
                  count, passed, stream_->count, expected_pass);
  }

  VerilatedContext* context_;
  const std::vector<Stream>& streams_;
  std::mt19937 random_;
  std::unique_ptr<Vselftest> dut_;
  Reference reference_;
  const Stream* stream_ = nullptr;
  size_t stream_index_ = 0;
  std::vector<int> tester_;
  std::vector<long> decoded_;
  int sampled_enable_ = 0;
  int sampled_bit_ = 0;
  long tick_ = 0;
  long counting_from_ = 0;
  long checks_ = 0;
  long failures_ = 0;
  long frames_ = 0;
};

enum class Cut { none, settle, count, shift, hold, glitch };

}  // namespace

int main(int argc, char** argv) {
  if (argc < 4) {
    std::fprintf(stderr, "usage: %s STREAMS SEED ROUNDS\n", argv[0]);
    return 2;
  }
  const std::vector<Stream> streams = read_streams(argv[1]);
  const uint32_t seed = static_cast<uint32_t>(std::strtoul(argv[2], nullptr, 10));
  const int rounds = std::atoi(argv[3]);
  if (rounds < 1) {
    std::fprintf(stderr, "rounds must be positive\n");
    return 2;
  }

  auto context = std::make_unique<VerilatedContext>();
  context->randReset(2);
  context->randSeed(static_cast<int>(seed));
  Bench bench(context.get(), streams, seed);

  long full_frames = 0;
  long counted = 0;
  for (int round = 0; round < rounds; ++round) {
    // Power-up with every flop random. Odd rounds leave rst_n high and rely on TEST_EN
    // being low for three clocks, after which the outputs are known as well.
    const bool reset = round % 2 == 0;
    bench.power_up(reset ? bench.pick(0, 1) : 0);
    bench.idle(bench.pick(0, 3));
    if (reset) {
      bench.reset_pulse();
    } else {
      bench.drop_enable();
      bench.idle(3);
    }
    bench.start_counting();

    for (size_t pass = 0; pass < 2 * streams.size(); ++pass) {
      const size_t index = pass < streams.size() ? pass : static_cast<size_t>(bench.pick(0, streams.size() - 1));
      bench.use_stream(index);
      bench.idle(bench.pick(1, 6));
      if (bench.pick(0, 5) == 0) {
        bench.reset_pulse();
        bench.idle(bench.pick(0, 2));
      }
      bench.raise_enable();

      // Where the run is cut, if at all, and whether by TEST_EN or by reset
      const Cut cut = static_cast<Cut>(bench.pick(0, 5));
      const bool by_reset = bench.pick(0, 1) == 1;
      long at = 0;
      switch (cut) {
        case Cut::none: break;
        case Cut::settle: at = bench.pick(0, WAIT_CLOCKS - 1); break;
        case Cut::count: at = bench.pick(WAIT_CLOCKS, LAST_COUNTED); break;
        case Cut::shift: at = bench.pick(LAST_COUNTED + 1, LAST_BIT); break;
        case Cut::hold: at = bench.pick(LAST_BIT + 1, LAST_BIT + 20); break;
        case Cut::glitch: at = bench.pick(1, LAST_COUNTED); break;
      }

      if (cut == Cut::none || cut == Cut::hold) ++full_frames;
      if (cut == Cut::none) {
        bench.run_to(LAST_BIT + 1 + bench.pick(0, 30));
        bench.drop_enable();
        bench.idle(bench.pick(2, 4));
        continue;
      }

      bench.run_to(at);
      if (cut == Cut::glitch) {
        // TEST_EN low for part of a clock, between two rising edges: the synchroniser never
        // sees it, so the frame completes.
        bench.glitch_enable();
        ++full_frames;
        bench.run_to(LAST_BIT + 1);
        bench.drop_enable();
        bench.idle(bench.pick(2, 4));
        continue;
      }
      if (by_reset) {
        bench.reset_pulse();
        bench.idle(bench.pick(0, 4));
        bench.drop_enable();
      } else {
        bench.drop_enable();
      }
      bench.idle(bench.pick(2, 4));
    }
    counted += bench.counted_ticks();
  }

  // A run that compared less than it drove has not checked the logic
  const long wanted_checks = 3 * counted;
  long missing = 0;
  for (size_t i = 0; i < streams.size(); ++i) {
    std::printf("stream %s, count %d: %ld whole frames\n", streams[i].name.c_str(), streams[i].count,
                bench.decoded()[i]);
    if (bench.decoded()[i] == 0) {
      std::printf("stream %s never gave a whole frame\n", streams[i].name.c_str());
      ++missing;
    }
  }
  std::printf("frames = %ld\n", bench.frames());
  std::printf("checks = %ld\n", bench.checks());
  std::printf("failures = %ld\n", bench.failures());
  if (bench.checks() < wanted_checks || bench.frames() < full_frames || missing > 0) {
    std::fprintf(stderr, "too few checks (%ld of %ld) or frames (%ld of %ld)\n", bench.checks(), wanted_checks,
                 bench.frames(), full_frames);
    return 3;
  }
  return 0;
}
