// ==========================================================================
// rules.hpp  reader of the generated rule table
// ==========================================================================
#pragma once

#include <istream>
#include <map>
#include <stdexcept>
#include <string>

#include "geometry.hpp"

namespace sumcell {

struct RuleError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class RuleTable {
public:
    // lines "rule NAME VALUE UNIT" and "layer NAME NUMBER DATATYPE", tab-separated, '#' comments and
    // blank lines allowed. A duplicated or unparsed line throws RuleError naming source:line.
    static RuleTable read(std::istream& in, const std::string& source);
    static RuleTable load(const std::string& path);

    bool has_rule(const std::string& name) const;
    // a length rule in nm; throws RuleError for a missing rule, an area rule or a value off the 1 nm grid
    Coord nm(const std::string& name) const;
    // an area rule in nm2; throws RuleError for a missing rule or a length rule
    long double area_nm2(const std::string& name) const;
    Layer layer(const std::string& name) const;  // throws RuleError when missing

    // source:line where the entry was read, for messages
    std::string where(const std::string& name) const;

private:
    struct Value {
        double value = 0;
        std::string unit;
        std::string where;
    };
    std::string source_;
    std::map<std::string, Value> rules_;
    std::map<std::string, std::pair<Layer, std::string>> layers_;
};

}  // namespace sumcell
